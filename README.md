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
Each names the bench of `signoff/sicard.toml` and the corner that made it.

RESULTS_TABLE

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

CPU_TIMES
