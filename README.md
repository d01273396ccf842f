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

The core (amplifier, level shifters and followers) is drawn and extracted,
and every bench with the core simulates its capacitance-only extraction. The
other blocks are simulated from their SPICE netlists. The extracted figures
were printed by `signoff run signoff/sicard.toml` at commit efab21e; the
schematic figures by `signoff sim` of the same benches on the amplifier's
final netlist (commit 085eaad, identical circuits) before the layout key was
set. signoff labels a row "met on the schematic" whenever a cell of the bench
has no layout, so the status lines say so for the extracted core too. The
p1 CMFB margin at slow_cold is that run's own data read again by the loop
post of commit 0fd6677, whose first version read it as 412.96 degrees (see
doc/design_notes.rst).

| Row | Limit | Netlist | typical | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| Residue error, replica output into 3 pF | 2 mV | extracted | 0.22 | 0.22 | 0.29 | 0.32 | stage |
| | | schematic | 0.19 | | 0.25 | 0.33 | stage |
| Power from both rails at 20 MS/s | 12 mW | extracted | 7.74 | | | | stage |
| Phase margin, switches and both followers in the loop | 55 deg | extracted | 70.7 | 71.6 | 66.8 | 66.7 | loop |
| | | schematic | 74.3 | 75.1 | 70.4 | 70.5 | loop |
| Loop crossover (project) | 75 MHz | extracted | 120 | 95.0 | 87.8 | 147 | loop |
| Loop gain at 1 kHz (project) | 54 dB | extracted | 70.6 | 71.9 | 68.0 | 67.0 | loop |
| CMFB margin in p2 (project) | 45 deg | extracted | 59.1 | 59.5 | 58.6 | 58.1 | loop |
| CMFB margin in p1 (project) | 45 deg | extracted | 52.6 | 53.0 | 53.2 | 51.4 | loop |
| Bias start-up after the 10 us ramp | 1 us | | 0 | 0 | 0 | 0 | startup |
| Comparator offset, 3 sigma of 30 samples, +-5/8 class | 45 mV | | 31.7 | | | | comparator |
| Comparator offset, +-1/8 and +-3/8 classes (project) | 45 mV | | 21.1 | | | 35.3 | comparator |
| Input-referred noise (estimate) | 250 uV | extracted | 146 | 103 | 154 | 173 | noise |
| Output common mode moving in the last 4 ns (project) | 2 mV | extracted | 0.54 | 1.79 | 1.07 | 1.09 | stage |
| Amplifier output moving before a late ready (project) | 50 mV | extracted | 2.4 | 28.2 | 19.2 | 5.2 | hold |
| Saturation margin of the ota at the range ends (project) | 50 mV | extracted | 103 | 56.7 | 55.4 | 51.6 | transfer |
| Worst lv drain-source in the stage (project) | 1.5 V | extracted | 1.480 | 1.465 | 1.410 | 1.492 | stage |
| Worst hv gate-source in the stage (project) | 3.3 V | extracted | 2.95 | 2.71 | 2.76 | 3.25 | stage |

The stage bench runs eleven cycles of 50 ns: one warm-up cycle, then each D
from -3 to 3, steps between the full-scale ends (+-0.499 V) and a level just
above +5/8 Vref, judged against the stage's own D just before p2 falls. All
ten decisions are right at every corner. Every switch class's on-resistance
(switches bench), the rail sequencing with either rail first (sequence
bench), the mismatch rows of the followers, the MDAC capacitors and the
amplifier offset, and the comparators' ready against their decision meet the
project's rows; signoff/sicard.toml holds every row with its limit.

The crossings of the specification's ranges are in
[doc/crossings.rst](doc/crossings.rst) (`make crossings`, core extracted).
The whole stage meets the residue at the three crossings where it runs
(0.28 to 0.46 mV), while the transfer rows at 1.08 V and 105 C, the hold row
at ss, 1.08 V, 105 C and the loop bench's held levels at two ff crossings at 105 C miss
there and are listed as pending. The drawn core is in
[doc/layout.rst](doc/layout.rst). What is not met yet, and every part not
built yet, is listed with its reason in [signoff/pending](signoff/pending),
which CI prints.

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

The typical stage deck (eleven cycles, the core extracted) takes 838 s of
CPU on one thread of this machine's 2.0 GHz Xeon (`signoff sim -j 1
signoff/sicard.toml stage --corner typical` at commit 60ea404), against
about 8 minutes with the schematic core. `.ci/run` on a clean clone of
commit 1fe5025 passed in 1331 s of wall time on 8 cores and used 9826 s
(164 minutes) of CPU (an earlier clean-clone run of a3f6734 took 1243 s and
9221 s). That is over the project's aim
of 100 CPU minutes for CI. Most of it is the stage bench at four corners
with the extracted core (about 14 minutes each), the rail-sequencing bench
(two 30 us transients a corner) and the loop bench; the next steps are a
binary stress record for the stage and fewer sequencing cycles.
