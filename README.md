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

Every figure below is from the schematic (transistors with estimated wire
loads); nothing is drawn or extracted yet and no figure comes from a model.
Each was printed by the named bench of `signoff/sicard.toml` at the corner of
its column, run by `signoff sim` on the commit that the README describes.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Residue error, replica output into 3 pF | 2 mV | 0.90 | 0.57 | 0.78 | **3.68** | stage |
| Power from both rails at 20 MS/s | 12 mW | 7.61 | | | | stage |
| Phase margin, switches and both followers in the loop | 55 deg | 73.1 | 75.3 | 71.3 | 68.4 | loop |
| Loop crossover (project) | 64 MHz | 84.1 | 69.5 | 64.9 | 96.5 | loop |
| Loop gain at 1 kHz | | 56.6 dB | 59.8 dB | 50.1 dB | 43.0 dB | loop |
| CMFB margin at the CMFB line (project) | 45 deg | 50.7 | 50.6 | 53.7 | 49.2 | loop |
| Bias start-up after the 10 us ramp | 1 us | 0 | 0 | 0 | 0 | startup |
| Comparator offset, 3 sigma of 30 samples | 45 mV | 28.5 | 27.2 | 27.7 | 36.7 | comparator |
| Input-referred noise (estimate) | 250 uV | 163 | 106 | 182 | 208 | noise |
| Output common mode still moving in the last 4 ns (project) | 2 mV | 0.30 | 0.19 | **8.23** | 0.42 | stage |
| Worst lv drain-source in the stage (project) | 1.5 V | 1.47 | 1.44 | 1.36 | 1.48 | stage |
| Worst hv gate-source in the stage (project) | 3.3 V | 3.00 | 2.76 | 2.65 | 3.25 | stage |

The figures in bold miss their limit and stand in the pending list. The
stage bench runs eleven cycles of 50 ns: one warm-up cycle, then each D from
-3 to 3, steps between the full-scale ends and a level just above +5/8 Vref,
judged against the stage's own D just before p2 falls. All ten decisions are
right at every corner. Every switch class's on-resistance (switches bench)
and the rail sequencing with either rail first (sequence bench, worst lv pair
1.43 V, follower outputs at most 0.85 V) meet the project's rows at all four
corners.

What is not met yet, and every part not built yet, is listed with its reason
in [signoff/pending](signoff/pending), which CI prints.

## Use

```
make sim      # the stage at typical, residue cycle by cycle
make check    # what CI runs: the project's own tests, then signoff
```

`make sim CORNER=slow_cold` runs another corner.

## Tools

The project needs:

- `signoff`, the project's sign-off. Only a run that ends in SIGNOFF PASS
  is signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP models
  through OSDI).
- tclsh 8.6 for the benches' posts and the tests.

`.ci/run` installs what it can (tcl, make and patch from Debian) and stops
with a message when ngspice, signoff or the kit is missing.

## Run time

The typical stage deck (eleven cycles, about 850 MOS devices) takes 6.1
minutes of CPU on one thread of a 2.0 GHz Xeon; the whole of CI took
about 7 minutes of wall time on 8 cores (397 s for `.ci/run` on a clean clone).
