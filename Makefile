# SICARD front stage
SIGNOFF ?= signoff
PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/sicard.toml
CORNER ?= typical

.PHONY: all sim check test layout extraction plot datasheet signoff lock crossings flow fft fft-all clean

all: check

# the stage at one corner, residue cycle by cycle
sim: extraction
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER)
	@grep -hE '^# (cycle|warm-up)' build/signoff/sicard.sim.stage/spec/stage/$(CORNER)/*.log

# what CI runs
check: test extraction signoff

test:
	tclsh tests/run.tcl

# the drawn core, from the kit's PCells
layout:
	$(PYTHON) layout/core.py build/layout/core.gds

# its extraction with the parallel fingers merged, which the stage's
# benches simulate; signoff extract stops on a layout that does not match
extraction: layout
	$(SIGNOFF) extract signoff/core.toml core
	tclsh layout/reduce.tcl build/extracted/core.spice build/layout/core_reduced.spice

plot: layout
	$(PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png

# The datasheet's table and plots from a whole signoff run (CI's, or
# `make signoff`); COMMIT names the commit that the run was made at.
RUN ?= build/signoff/sicard
datasheet:
	@test -n "$(COMMIT)" || { echo "give COMMIT=, the commit of the run in $(RUN)"; exit 1; }
	tclsh doc/datasheet.tcl $(RUN)/spec/values.csv $(COMMIT) > doc/datasheet_rows.rst
	$(PYTHON) doc/plots.py $(RUN)/spec $(COMMIT)

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

lock:
	$(SIGNOFF) lock

# the stage logic through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/flow.tcl

# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI; the whole stage at three of them. Run with make -j 4.
# Every run is kept, misses too, and doc/crossings.rst is written from them.
CROSSINGS := fast_hot_low fast_cold typical_hot slow_passives_low fast_passives_high
CROSSING_BENCHES := startup switches sequence loop transfer hold noise comparator comparator_ready
STAGE_CROSSINGS := fast_hot_low slow_passives_low typical_hot
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner)/done)) \
	$(foreach corner,$(STAGE_CROSSINGS),build/crossings/stage/$(corner)/done)

# A run is kept with its commit and not repeated; remove its folder to redo it.
crossings: extraction
	$(MAKE) $(CROSSING_RUNS)
	tclsh doc/crossings.tcl build/crossings > doc/crossings.rst

build/crossings/%/done:
	@mkdir -p $(@D)
	@git describe --always --dirty --abbrev=7 > $(@D).commit
	-$(SIGNOFF) sim -j 1 benches/crossings.toml $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--out $(@D) > $(@D).log 2>&1
	@mv $(@D).commit $(@D)/commit
	@touch $@

# Longer model records, outside CI: the model bench with CI's own block
# simulations at the corner and a record of FFT_POINTS conversions. Every run
# is kept with its commit, failures too, and fft-all writes doc/fft.rst.
FFT_POINTS ?= 16384
FFT_CORNERS := typical slow_cold slow_hot fast_hot

fft: extraction
	@rm -rf build/fft/$(CORNER)
	@mkdir -p build/fft/$(CORNER)
	@git describe --always --dirty --abbrev=7 > build/fft/$(CORNER).commit
	-MODEL_POINTS=$(FFT_POINTS) $(SIGNOFF) sim -j 1 $(CONFIG) model --corner $(CORNER) \
		--out build/fft/$(CORNER) > build/fft/$(CORNER).log 2>&1
	@mv build/fft/$(CORNER).commit build/fft/$(CORNER)/commit
	@grep -hE '^(# [0-9.]+ MHz|model:|[a-z_]+ = )' build/fft/$(CORNER)/spec/model/$(CORNER)/command.log || true

fft-all:
	$(foreach corner,$(FFT_CORNERS),$(MAKE) fft CORNER=$(corner) &&) true
	tclsh doc/fft.tcl build/fft > doc/fft.rst

clean:
	rm -rf build
