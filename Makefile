# SICARD front stage
SIGNOFF ?= signoff
CONFIG := signoff/sicard.toml
CORNER ?= typical

.PHONY: all sim check test signoff lock clean

all: check

# the stage at one corner, residue cycle by cycle
sim:
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER)
	@grep -hE '^# (cycle|warm-up)' build/signoff/sicard.sim.stage/spec/stage/$(CORNER)/*.log

# what CI runs
check: test signoff

test:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
