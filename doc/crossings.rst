Crossings
=========

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, by ``make crossings``. The commit of
each run is listed below the tables. The corners add to the four locked
ones (slow_cold is the slow and cold crossing and runs in CI). The core is
simulated from its extraction in every bench that contains it, and the
other blocks from their netlists. Mismatch is drawn only in the rows that
take samples. The whole stage runs at three of the crossings, so its
other cells read "not run". A cell that is not met carries the status
that signoff printed (signoff says "on the schematic" whenever a block
of the bench has no layout). This page is written by doc/crossings.tcl
from the signoff tables of those runs and is not edited by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - fast_hot_low
     - ff, 1.08 V, 105 C, vddh 3.0 V, bcs passives
   * - fast_cold
     - ff, 1.32 V, -40 C, vddh 3.6 V, bcs passives
   * - typical_hot
     - tt, 1.2 V, 105 C, vddh 3.3 V
   * - slow_passives_low
     - ss, 1.08 V, 105 C, vddh 3.0 V, bcs passives
   * - fast_passives_high
     - ff, 1.32 V, 105 C, vddh 3.6 V, wcs passives

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - fast_hot_low
     - fast_cold
     - typical_hot
     - slow_passives_low
     - fast_passives_high
   * - comparator
     - Comparator offset, input-referred, untrimmed, 3 sigma (schematic, fixed-seed mismatch)
     - at least -45, at most 45 mV
     - -33.852
     - 32.856
     - -32.954
     - 32.113
     - -37.354
   * - comparator
     - Comparator offset at the +1/8 threshold, input-referred, untrimmed, 3 sigma (schematic, fixed-seed mismatch)
     - at least -45, at most 45 mV
     - 23.126
     - 22.285
     - 22.581
     - 21.161
     - 28.795
   * - comparator
     - Comparator offset at the +3/8 threshold, input-referred, untrimmed, 3 sigma (schematic, fixed-seed mismatch)
     - at least -45, at most 45 mV
     - 25.423
     - -23.311
     - 24.421
     - -22.001
     - 33.894
   * - comparator_ready
     - Cycles within 1 mV of the +5/8 threshold in which ready rose before the latch had decided, and a forced sweep of both latch sides together that raised it
     - at most 0 
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hold
     - Differential amplifier output moving from 2 ns into p2 to a ready 27.7 ns late, full-scale input; 50 mV adds under 0.1 ns to a full-scale settling
     - at most 50 mV
     - 19.427
     - 2.9502
     - 6.3454
     - 60.071 (missed on the schematic)
     - 3.0299
   * - loop
     - Phase margin in the amplify configuration, switches and both followers in the loop
     - at least 55 deg
     - 59.574
     - 72.793
     - 67.684
     - 55.384
     - 78.348
   * - loop
     - Loop crossover, 64 MHz for 8 time constants in the amplify phase and room for the layout
     - at least 75 MHz
     - 125.63
     - 164.85
     - 113.91
     - 116.05
     - 108.91
   * - loop
     - Loop gain at 1 kHz, for 1 mV of gain error at a 0.5 V residue
     - at least 54 dB
     - 64.428
     - 71.528
     - 67.998
     - 64.824
     - 69.445
   * - loop
     - CMFB loop margin, broken at the CMFB line
     - at least 45 deg
     - 54.621
     - 58.902
     - 58.964
     - 51.899
     - 63.732
   * - loop
     - CMFB loop margin in p1, outputs tied to vamp and sense node reset, broken at the CMFB line
     - at least 45 deg
     - 48.454
     - 51.838
     - 52.731
     - 47.042
     - 57.591
   * - loop
     - Summing-node level of the loop operating point against a clocked cycle, mid-p2
     - at most 20 mV
     - 1.5194
     - 0.84855
     - 0.59861
     - 0.31988
     - 1.3358
   * - loop
     - Follower-gate level of the loop operating point against a clocked cycle, mid-p2
     - at most 20 mV
     - 1.6085
     - 1.1392
     - 1.2932
     - 1.3294
     - 1.6234
   * - loop
     - CMFB-node level of the loop operating point against a clocked cycle, mid-p2
     - at most 20 mV
     - 1.6963
     - 4.4246
     - 0.82714
     - 1.044
     - 2.2093
   * - noise
     - Differential input-referred noise, estimate from .noise in each phase (schematic)
     - at most 250 uV
     - 174.35
     - 138.44
     - 163.16
     - 174.25
     - 155.21
   * - sequence
     - Worst lv gate-source voltage with either rail first
     - at most 1.65 V
     - 1.0865
     - 1.3272
     - 1.2075
     - 1.0927
     - 1.3259
   * - sequence
     - Worst lv gate-drain voltage with either rail first
     - at most 1.65 V
     - 1.1168
     - 1.3719
     - 1.2093
     - 1.0945
     - 1.3945
   * - sequence
     - Worst lv drain-source voltage with either rail first
     - at most 1.5 V
     - 1.1187
     - 1.4186
     - 1.2492
     - 1.1654
     - 1.368
   * - sequence
     - Worst hv gate-source voltage with either rail first
     - at most 3.3 V
     - 2.4984
     - 2.9949
     - 2.7423
     - 2.4955
     - 2.987
   * - sequence
     - Worst hv gate-drain voltage with either rail first
     - at most 3.3 V
     - 2.4984
     - 2.9949
     - 2.7422
     - 2.4973
     - 2.9869
   * - sequence
     - Worst hv drain-source voltage with either rail first
     - at most 3.6 V
     - 2.9151
     - 3.5572
     - 3.2085
     - 2.9165
     - 3.503
   * - sequence
     - Highest follower output with either rail first
     - at most 1.32 V
     - 0.80205
     - 0.96485
     - 0.83993
     - 0.76428
     - 0.85349
   * - stage
     - Whole stage on transistors at typical: residue error
     - at most 2 mV
     - 0.4585
     - not run
     - 0.2769
     - 0.3606
     - not run
   * - stage
     - Residue after a full-scale step, replica output into 3 pF, D from -3 to 3, end of amplify (extracted core)
     - at most 2 mV
     - 0.4585
     - not run
     - 0.2769
     - 0.3606
     - not run
   * - stage
     - Power from both rails at 20 MS/s, bias, comparators and bootstrap included
     - at most 12 mW
     - 9.6168
     - not run
     - 9.3464
     - 9.4647
     - not run
   * - stage
     - Worst lv gate-source voltage
     - at most 1.65 V
     - 1.2164
     - not run
     - 1.355
     - 1.2443
     - not run
   * - stage
     - Worst lv gate-drain voltage
     - at most 1.65 V
     - 1.2188
     - not run
     - 1.3513
     - 1.2416
     - not run
   * - stage
     - Worst lv drain-source voltage
     - at most 1.5 V
     - 1.3483
     - not run
     - 1.4248
     - 1.396
     - not run
   * - stage
     - Worst hv gate-source voltage
     - at most 3.3 V
     - 2.7227
     - not run
     - 2.963
     - 2.7471
     - not run
   * - stage
     - Worst hv gate-drain voltage
     - at most 3.3 V
     - 2.7113
     - not run
     - 2.9514
     - 2.7283
     - not run
   * - stage
     - Worst hv drain-source voltage
     - at most 3.6 V
     - 2.71
     - not run
     - 3.0175
     - 2.7043
     - not run
   * - stage
     - Differential residue still moving in the last 3 ns of p2
     - at most 0.25 mV
     - 0.0073
     - not run
     - 0.0166
     - 0.0443
     - not run
   * - stage
     - Output common mode still moving in the last 4 ns of p2
     - at most 2 mV
     - 1.0361
     - not run
     - 0.4517
     - 0.5101
     - not run
   * - stage
     - Cycles whose D differs from the ideal thresholds; the sequence passes each threshold by 7.5 mV or more
     - at most 0 
     - 0
     - not run
     - 0
     - 0
     - not run
   * - startup
     - Bias start-up after the end of a 10 us ramp of both rails
     - at most 1 us
     - 0
     - 0
     - 0
     - 0
     - 0
   * - switches
     - Bootstrapped sampling switch over 0.35 to 0.85 V
     - at most 800 ohm
     - 311.54
     - 179.46
     - 269.55
     - 396.03
     - 215.47
   * - switches
     - DAC switch to refp
     - at most 1000 ohm
     - 378.97
     - 417.78
     - 521.11
     - 632.53
     - 423.37
   * - switches
     - DAC switch to refn
     - at most 1000 ohm
     - 355.41
     - 171.85
     - 289.19
     - 544.63
     - 203.09
   * - switches
     - Top-plate reset switch to vcm_in
     - at most 1000 ohm
     - 178.62
     - 86.046
     - 145.1
     - 275.58
     - 101.69
   * - switches
     - hv feedback switch over 0.3 to 0.9 V
     - at most 300 ohm
     - 243.74
     - 111.74
     - 229.87
     - 292.17
     - 189.55
   * - switches
     - Level-shifter switch from the amplifier plate to vamp, 0.2 to 0.95 V
     - at most 1500 ohm
     - 925.65
     - 414.05
     - 870.43
     - 1109
     - 716.09
   * - switches
     - Level-shifter transmission gate from the gate plate to vgb, 1.3 to 2.1 V
     - at most 1500 ohm
     - 826.35
     - 394.04
     - 835.81
     - 1231.5
     - 604.13
   * - switches
     - Hold switch across the folding nodes
     - at most 2000 ohm
     - 453.85
     - 219.21
     - 369.3
     - 701.66
     - 257.77
   * - switches
     - Hold switch across the top-source nodes
     - at most 2000 ohm
     - 512.47
     - 647.3
     - 746.94
     - 972.25
     - 587.54
   * - switches
     - hv switch across the Miller nodes in p1
     - at most 3000 ohm
     - 1685.2
     - 803.01
     - 1622.2
     - 1986.1
     - 1365.8
   * - switches
     - hv CMFB refresh switch over 0.2 to 1.0 V
     - at most 20000 ohm
     - 5006.2
     - 2238.3
     - 4693.3
     - 6036.9
     - 3835.6
   * - switches
     - Comparator input switch on the bootstrapped gate, 0.35 to 0.85 V
     - at most 2000 ohm
     - 1085.7
     - 650.84
     - 965.56
     - 1300.4
     - 813.56
   * - switches
     - Comparator reference switch at refp and refn
     - at most 20000 ohm
     - 7093.1
     - 5370.9
     - 6768.4
     - 12575
     - 5001.9
   * - switches
     - Comparator bottom plates to vss in p2
     - at most 1500 ohm
     - 280.5
     - 171.64
     - 249.93
     - 309.35
     - 227.05
   * - transfer
     - Lowest Vds - Vdsat of the ota's sources, cascodes, drivers and loads with the residue at -0.5 V and +0.5 V
     - at least 50 mV
     - 29.588 (missed on the schematic)
     - 129.15
     - 58.443
     - 37.333 (missed on the schematic)
     - 47.55 (missed on the schematic)
   * - transfer
     - Loop gain at 1 kHz with the residue at -0.5 V and +0.5 V, for 0.5 mV of gain error at the ends
     - at least 60 dB
     - 59.371 (missed on the schematic)
     - 70.124
     - 65.013
     - 59.682 (missed on the schematic)
     - 67.371
   * - transfer
     - Amplifier output common mode against cmref over the residue range, dc
     - at most 20 mV
     - 1.1506
     - 5.701
     - 3.735
     - 5.8852
     - 18.033
   * - transfer
     - Second-stage driver headroom at the highest amplifier output over the residue range
     - at least 50 mV
     - 45.023 (missed on the schematic)
     - 218.29
     - 105.5
     - 44.531 (missed on the schematic)
     - 186.26
   * - transfer
     - Second-stage load headroom at the lowest amplifier output over the residue range
     - at least 50 mV
     - 50.272
     - 220.57
     - 109.11
     - 52.778
     - 144.21
   * - transfer
     - Replica residue against three times the drive over -0.5 V to +0.5 V, dc
     - at most 1.5 mV
     - 1.2251
     - 0.22411
     - 0.33834
     - 0.32808
     - 0.54577

Runs and their commits:

- 00aee63: comparator
- 60ea404: comparator, hold, loop, noise, stage, transfer
- 80e760e: comparator
- 1a58cbc: comparator_ready, startup
- 96fd9da: loop
- 3a02059: sequence, switches
