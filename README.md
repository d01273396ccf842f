# SICARD

SICARD is the front stage of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2:
a 2.5-bit MDAC with its six-comparator sub-ADC. It samples a 1.0 Vpp
differential input without a sample-and-hold, decides D from -3 to 3, and
hands the residue 4 Vin - D Vref (Vref = 0.5 V) to the next stage. The
residue amplifier uses replica driving. An inner hv source follower closes
the loop through the feedback capacitors and sees only parasitics, while a
replica follower of twice its width copies the same gate into the 3 pF of the
next stage. A switched-capacitor level shifter lifts both follower gates
about one Vgs above the amplifier output, so the amplifier stays near
mid-rail on the 1.2 V core while the followers swing 0.5 Vpp a side around
0.6 V from the 3.3 V rail.

```
             p1 (bootstrapped)                                 p2h
inp/inn ──┬──[S]──┬─ 6 x Cu/2 (DAC) ─┐             fb ──[hv S]── Cf
          │       └─ Cf ─────────────┤ sum ─► ota ─► amp ─► Cls ─► gate ─┬─► inner follower ─► fb
          │        vcm_in ─[p1e]─────┘                       vgb ─[p1h]─┘
          │                                                             └─► replica follower (x2) ─► outp/outn ─► 3 pF
          └──[S]── subadc: 6 comparators ─► t1..t6, ready ─► decoder ─► up/dn ─► DAC switches (refp, refn)
```

The blocks, their ports and levels are in [doc/blocks.rst](doc/blocks.rst),
the budgets that sized them in [doc/error_budget.rst](doc/error_budget.rst),
the review of the plan in [doc/design_review.rst](doc/design_review.rst), and
what went wrong on the way in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every row of the specification and of the project, with its figure at each
corner, is in the datasheet, [doc/datasheet.rst](doc/datasheet.rst), made by
`make datasheet` from the `signoff run signoff/sicard.toml` of `.ci/run` on a
clean clone of commit 8fe9c85, which ended in SIGNOFF PASS (81 of 81 rows,
its three planted faults caught) and SIGNOFF PASS for the
drawn core (DRC, LVS, extraction, its two rows and its planted fault). Each
figure there says whether it came from the stage with the core extracted
(the core's capacitance-only extraction, the other blocks from their SPICE
netlists), from the schematic, from the real-number model, from the RTL or
from the routed logic. signoff labels a row "met on the schematic" whenever
a cell of the bench has no layout, so its status lines say so for the
extracted core too.

In that run the residue error of the whole stage (extracted core, replica
output into 3 pF) is 0.21 to 0.32 mV over the four corners against the
specification's 2 mV, the phase margin 66.6 to 71.5 degrees, the noise
estimate 104 to 173 uV and the power 7.74 mW at typical. The model gives
ENOB 9.69 to 9.84 bits at 2 MHz (4096 points), 9.37 bits at fast_hot with
every mismatch at its budget's limit, and agrees with the stage on
transistors within 0.082 mV at the 32 levels. The logic's bench and reset
test find no failure and no unknown output, and the routed logic has
0.716 ns of setup slack, 0.127 ns of hold slack and no routing violation.
The longer spectra are in [doc/fft.rst](doc/fft.rst) (`make fft-all`).

The crossings of the specification's ranges are in
[doc/crossings.rst](doc/crossings.rst) (`make crossings`, core extracted).
The whole stage meets the residue at the three crossings where it runs
(0.28 to 0.46 mV), while the transfer rows at 1.08 V and 105 C and the hold
row at ss, 1.08 V, 105 C miss there and are listed as pending. The drawn
core is in [doc/layout.rst](doc/layout.rst). What is not met yet is listed
with its reason in [signoff/pending](signoff/pending), which CI prints.

## Use

```
make sim        # the stage at typical, residue cycle by cycle
make layout     # the core's GDS, build/layout/core.gds
make plot       # doc/core_layout.png from that GDS
make check      # what CI runs: the project's own tests, the layout, then signoff
make crossings  # each block's bench at the crossings, outside CI (make -j 5)
make fft CORNER=slow_hot   # the model's 16384-point spectra at one corner
make fft-all    # every corner, one after the other, into doc/fft.rst
make flow       # the stage logic through the stock OpenROAD flow
make datasheet RUN=... COMMIT=...   # the datasheet's table and plots from a run
```

`make sim CORNER=slow_cold` runs another corner.

## Tools

The project needs:

- `signoff`, the project's sign-off. Only a run that ends in SIGNOFF PASS
  is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP models
  through OSDI).
- KLayout's Python module, with the kit's PCell library, for layout/core.py
  (`$PYTHON_EXE`).
- tclsh 8.6 for the benches' posts and the tests.
- Verilator 5 (with `--timing`) for the stage model and the logic bench, and
  Icarus Verilog 12 or later for the logic's reset test.
- Yosys with its built-in slang frontend, OpenROAD and KLayout on the path,
  and the stock OpenROAD flow scripts with the ihp-sg13g2 platform under
  `$FLOW_HOME` (default /opt/orfs/flow), for the logic's flow; the flow's
  scripts need PyYAML in `$PYTHON_EXE`.
- matplotlib, only for `make datasheet`, which draws the plots.

`.ci/run` installs what it can (tcl, make, patch, coreutils, time and
iverilog from Debian, and the klayout and PyYAML modules from PyPI when they
are missing) and stops with a message when ngspice, signoff, Verilator,
Yosys, OpenROAD, the stock flow or the kit is missing.

## Run time

`.ci/run` on a clean clone of commit 8fe9c85 passed in 615 s of wall time
on this machine's 8 cores (2.0 GHz Xeon) and used 4278 s of user and 70 s
of system CPU (72 minutes, within the project's aim of 100). The largest
parts are the 32 transistor levels of the model bench (1009 s of CPU in
eight one-thread runs, the core's extraction with its fingers merged) and
the stage bench at the four corners (eleven cycles of 50 ns, about 7
minutes of wall time a corner in that run).
