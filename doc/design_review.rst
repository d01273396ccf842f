Design review
=============

The plan was reviewed before any design work by reading it against the
specification, and a second reading later added two cases against the
benches (10 and 11). Each row names the case that fails, how bad it is, what
we changed, and the test or run that now covers it. A run named here is a
bench of ``signoff/sicard.toml``; its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The decoder cannot tell a fresh decision from the last one. After
       D = -3 the latches still read 000000 when p2 starts, so with a new
       input of 0 the DAC is driven down for the first nanosecond and the
       amplifier slews the wrong way; a decoder clocked on p2 alone would
       keep D = -3 for the whole phase.
     - fatal
     - Every comparator resets to undecided in p1 and raises ready once it
       has decided. The DAC lines (one pair per half unit) move only on the
       AND of the six, gated by p2, through break-before-make drivers.
     - stage bench: cycle 4 follows D = -3 with an input of 0 and is judged
       like every other cycle. logic bench: an assertion that no DAC line
       rises while ready is low and that every line is low without ready
       (row logic_bench, failures at most 0).
   * - 2
     - The amplifier was sized without the level shifter (0.9) and the hv
       follower (0.81) in the loop. At slow_hot the crossover falls to
       49 MHz and the residue budget totals about 3 mV.
     - fatal
     - f_c = beta k_ls A_sf f_u, so g_m1 >= 1.9 mS at C_C = 0.8 pF (2.3 mS
       designed) and the crossover must reach 64 MHz at every corner.
     - loop bench, project row crossover_mhz >= 64 at every corner; stage
       bench at slow_hot and slow_cold, cycle 5 sits just above +5/8 Vref.
   * - 3
     - An lv transmission gate at 0.4 to 0.8 V is off at slow_cold, because
       Vtn + Vtp is about vdd there. The feedback switch, the DAC zero level,
       the vamp reset and the comparators' mid-rail switches would all be in
       weak inversion.
     - fatal
     - No lv switch at a mid-rail level. The feedback switch, the vamp reset,
       the Miller-node short and the CMFB switches are hv NMOS on vddh
       phases, the DAC's zero is one half unit at refp and one at refn, and
       the comparators compare against a rail or a reference.
     - switches bench, one project row for each switch class's
       on-resistance; loop bench at slow_cold with D = 0 and fb at 0.6 V.
   * - 4
     - The pole ratios of the plan give about 45 degrees with the folding
       node and the replica's gate counted, and with the DAC capacitors
       floating before the decision the feedback factor doubles and the
       margin collapses.
     - serious
     - Pole budgets raised (second stage 4x, inner follower 8x, feedback
       switch 15x the crossover), and the amplifier is held from p1 until
       ready, so the loop never runs with the DAC floating.
     - loop bench at every corner, with the floating-DAC case printed as
       floating_dac_phase_margin_deg.
   * - 5
     - The amplify state has no dc operating point: the follower gates, the
       summing nodes and the CMFB node sit on capacitors and off switches,
       so .op can put them anywhere.
     - serious
     - The loop bench holds those nodes through 1 G bench resistors at the
       levels that a clocked cycle of the same circuit reaches in mid-p2.
     - loop bench prints the three held voltages; project rows keep each
       within 20 mV of the clocked cycle.
   * - 6
     - The stress limits were wrong both ways (3.6 V for hv is only the
       rail, and a single 1.45 V lv limit fails every bootstrapped switch on
       gate to bulk), and with vddh up alone vgb could float and lift the
       follower outputs onto lv switches.
     - serious
     - Limits per terminal pair on the kit's ratings, gate to bulk under an
       inverted channel exempt. The hv phases come from the bench, and vgb
       is pulled low while vdd is absent.
     - stress figures from the stage bench (project rows at every corner);
       sequence bench with vddh first and vdd first.
   * - 7
     - Blocks lacked the complements their switches need: a refp switch on
       an NMOS leaves the plate near 0.6 V and halves each DAC term.
     - serious
     - Lv blocks make their own complements. The decoder drives both
       polarities, refp switches are PMOS and refn switches NMOS.
     - stage bench residue at D = +3 and -3 (cycles 1, 2, 3 and 5).
   * - 8
     - With vamp at 0.45 vdd the amplifier's low swing falls below the 0.12 V
       its driver needs at slow_cold.
     - minor
     - vamp at 0.476 vdd and no follower over-range.
     - transfer bench at every corner: the amplifier output extremes
       against the second stage's headroom and the loop gain at both ends
       of the range, as project rows.
   * - 9
     - A 32-cycle stage transient at reltol 1e-4 costs 5 to 25 minutes a
       corner, so four corners and an extracted repeat overrun the CI aim.
     - minor
     - A 10-cycle worst-case sequence at every corner; long records belong
       to the model and to make targets.
     - CPU time of the typical stage deck and the CI wall and CPU time are
       recorded in the README. The 32-level record runs at typical only,
       inside the model bench, as eight parallel runs of one thread.
       The core's fingers are merged in its extraction, which halves the
       extracted benches (design notes, Layout and run time).
   * - 10
     - The start-up figure passes a bias that never starts: if the loop sits
       in its zero-current state, its dead levels become its own final
       values and delay_us reads 0.
     - serious
     - The start-up bench takes its reference levels from a second run in
       the same deck with the loop forced live, requires that live current
       to lie in a stated window, and prints a failing figure if the ramp
       run never reaches it.
     - startup bench at every corner; with the start-up injector removed
       (scratch copy of the bias) it fails at slow_cold with 2.28 us. The
       planted fault startup_injector_on_ng fails it at typical and
       slow_cold. At slow_hot and fast_hot the bias starts by leakage within
       the ramp even with the injector on the wrong line (0 us), so the
       fault is not seen there.
   * - 11
     - A common-mode probe at the follower outputs lies outside the CMFB
       loop and would show ample margin for a ringing CMFB.
     - serious
     - The CMFB sense node and the error-pair gate are separate core ports
       (cms, cmg), joined in the stage, so the loop bench breaks the CMFB
       line itself. A second common-mode path closes inside it through the
       floating summing nodes and the input pair's common source, so the
       margin is read where the return ratio crosses unit magnitude, as an
       angle turned from its low-frequency phase. The stage bench also
       reports how far the output common mode still moves in the last 4 ns
       of p2.
     - loop bench: cm_phase_margin_deg >= 45 (project row); stage bench:
       cm_settling_error_mv (project row).

A second review measured the first cut at its corners, from a clean-clone
run, its stage waveforms and its stored operating points. Its cases follow
as rows 12 to 19. The figures in the last column are from ``signoff run
signoff/sicard.toml`` at commit efab21e, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - fast_hot gain. The nmos cascode of the first stage kept 0.14 to
       0.16 V at fast_hot, between a weak diode that lifted its gate and an
       nmos second stage that pulled the first-stage output down, so the
       loop gain fell to 43 dB and the residue error to 3.68 mV, all of it
       gain error.
     - fatal
     - Boosted nmos cascodes hold each folding node one Vgs above vss, an hv
       diode sets the pmos cascode gate, and pmos drivers in the second
       stage hold the first-stage outputs one Vsg below vdd.
     - transfer bench: the saturation margin of every current source and
       cascode of the ota at both ends of the residue range, at every
       corner (project row, at least 50 mV; 51.6 mV at worst, fast_hot), and
       the loop gain there (at least 60 dB; 63.4 dB at worst, slow_hot).
       loop bench: dc_loop_gain_db at least 54 dB (67.0 to 71.9 dB).
   * - 13
     - The CMFB did not hold the level when hot. The sense node sat 158 to
       165 mV above its reference at slow_hot, because the degenerated
       error pair set the whole top current, so every mirror ratio error
       became a common-mode offset. held_cmfb compared two runs of the same
       circuit and passed the wrong level.
     - serious
     - Most of the top current is fixed. A fast error pair sets 40 uA and a
       slow pair integrates the remaining error and trims the top sources,
       so no ratio error is left at dc.
     - transfer bench: the output common mode against cmref over the whole
       range, project row at most 20 mV (4.97 to 12.2 mV); stage bench:
       cm_settling at every corner.
   * - 14
     - A comparator can raise ready before it has decided. Both latch sides
       rise together to about 0.7 V before they part, above the threshold
       of the inverters whose OR was ready, so within a millivolt of a
       threshold ready rose while t was provisional and the latch's
       pull-ups turned off mid-regeneration.
     - serious
     - ready needs one output high and the other side below a
       low-threshold inverter (0.45 to 0.50 V over the corners), which the
       undecided level never reaches.
     - comparator_ready bench at every corner (project row, must be 0):
       cycles at the trip point and within 1 mV of it, and a forced sweep of
       both latch sides together. The old logic fails it at all four
       corners.
   * - 15
     - With vddh up and vdd absent, vgb was pulled to vss, so the followers'
       gate to drain, the level shifters' hv PMOS gate to source and the
       bias's xpg drain to source reached 3.63 to 3.65 V at fast_hot. The
       sequence bench printed these figures but no row read them, and its
       lv row allowed 2.0 V.
     - serious
     - While vdd is absent the bias raises vddoff, which keeps its hv
       mirror alive (vgb one diode above vcm) and turns on a keeper in each
       level shifter that ties the follower gate to vgb. The phase source
       holds p1h and p2h at vss until vdd is within 10 % of its level.
     - sequence bench, project rows on the kit's ratings for every lv and
       hv terminal pair (lv 1.65 V and 1.5 V drain to source, hv 3.3 V and
       3.6 V drain to source), vddh first and vdd first, every corner.
   * - 16
     - Inner against replica follower mismatch was not budgeted and nothing
       measured it. Each multi-finger follower had one mismatch draw, and
       the pair gave 24 mV at 3 sigma on the differential residue.
     - serious
     - Every follower and sink finger is its own instance, interdigitated
       1:2 in the layout, and the followers are 0.7 um long so that the
       slope error, which the loop cannot see, fits the residue budget.
       The offset limit (20 mV) comes from the next stage's range and the
       slope limit (0.04 %) from the residue budget.
     - follower_match bench, 30 samples at typical and fast_hot: offset and
       slope, differential and a side, as project rows.
   * - 17
     - Benches that flatter. The loop bench loaded each replica output
       through an lv NMOS on vdd, nearly off at slow_cold, took its held
       levels from the first clocked cycle, which starts with the bootstrap
       capacitors empty, and the stage's stress figures came from records
       resampled at 100 ps, coarser than the clock edges and the comparator
       boost.
     - serious
     - The loop bench loads the core as the stage bench does (3 pF behind
       an hv switch on p2h, reset to the opposite reference in p1) and
       takes its levels from the second cycle. The stress figures are read
       at the simulator's own time points.
     - loop and stage benches at every corner.
   * - 18
     - Wording: the planted start-up fault was said to fail at every
       corner, while at slow_hot and fast_hot the bias starts by leakage.
     - minor
     - Every document says where the fault is caught (typical and
       slow_cold).
     - row 10 above.
   * - 19
     - The stage sequence stopped 40 mV short of the full-scale ends, where
       the error grows, and a run at 22 other levels found 2.4 mV at
       tt/105 C, 18.5 mV at ff/1.08 V/105 C and 45 mV at ss/1.08 V/105 C
       with bcs passives, where the output common mode fell and outn
       reached 0.29 V.
     - serious
     - The second stage was resized for the swing (drivers 70/0.25, hv
       loads 720/0.8), its current now comes from a resistor so it rises at
       low vdd, and the level-shift capacitor was doubled to 6 pF so that
       the amplifier swings less. The stage sequence's inputs are +-0.499 V.
     - stage bench at every corner and at three crossings; transfer bench
       at every corner and at all five crossings (doc/crossings.rst).

A third reading, by a reviewer new to the design, went over the boosted
amplifier against the specification before the core was drawn. Its cases
follow as rows 20 to 24.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - At slow_hot the second stage kept only 32.9 mV (high end) and
       36.6 mV (low end) of saturation margin at the ends of the residue
       range.
     - serious
     - The drivers and loads were resized and the level-shift capacitor
       doubled, as in row 19.
     - transfer bench rows transfer_headroom_high and transfer_headroom_low
       (at least 50 mV; 55.4 and 56.6 mV at slow_hot).
   * - 21
     - The boosters defeated the hold until ready. The fold short is far
       weaker than a booster, so 88 % of the input current still reached
       the first-stage outputs while the amplifier was held at slow_cold.
     - serious
     - From the end of p1 until ready the tail is tied to both folding
       nodes, so the input pair has no drain-source voltage, and a
       transmission gate shorts the first-stage outputs.
     - hold bench: a full-scale wrong-sign input with ready 27.7 ns late,
       project row at most 50 mV of differential output movement (2.4 to
       28.2 mV over the corners).
   * - 22
     - The CMFB loop in p1, with the outputs tied to vamp, had 24 to 35
       degrees, and no bench measured it.
     - serious
     - The sense node is reset to vamp through 62 k rather than directly,
       so it keeps its capacitive divider in p1, and vamp's decoupling is
       small so it follows the outputs.
     - loop bench, p1 case: cm_p1_phase_margin_deg at least 45 (51.4 to
       53.2 degrees). Its phase passes 180 degrees counter-clockwise at
       slow_cold, which the loop post reads correctly since it takes the
       margin as the angle from -1 at the crossing.
   * - 23
     - The drawn core was of an older netlist, and nothing was extracted
       into the stage.
     - serious
     - layout/core.py reads every size from the circuit decks, and the core's
       layout key in signoff/sicard.toml puts the extraction into every
       bench with the core.
     - ``signoff run signoff/core.toml`` (drc, lvs, pex, open-loop row and
       the planted layout fault), and every core bench in
       ``signoff run signoff/sicard.toml``.
   * - 24
     - The phase margin left too little room for the layout: 58.7 degrees
       at fast_hot on the schematic, where extraction had cost 4 to 7
       degrees before.
     - minor
     - The zero resistor went to 1.5 k and the Miller capacitors to
       0.76 pF, and the second-stage drivers to 0.25 um, which lifts the
       first-stage output pole.
     - loop bench with the core extracted: 66.7 to 71.6 degrees.

A fourth reading, by a reviewer new to the work, went over the stage model,
its bench, the 32-level record, the logic with its benches and flow, the
merged extraction and the planted faults. Its cases follow as rows 25 to 30.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The timeout latch opened again when late fell with p2, on the edge
       that registers the code. With clk 10 ps after p2 a comparator that
       decided after the timeout reached the register: word 340 for 212 at
       vin = -0.2925 V.
     - serious
     - The latch is open only in p2 before late (design notes, Stage logic).
     - logic bench: a second run with clk 250 ps after p2 falls and the next
       stage's code 0.3 ns after clk; the old latch fails it in 18 checks.
   * - 26
     - The model's static errors are those of a circuit without mismatch:
       half-unit weights of exactly 0.5, a replica offset of 5e-13 V and
       thresholds within 0.75 mV. Its ENOB is quantisation and noise only,
       and says nothing about the limits that the mismatch rows allow.
     - serious
     - The model bench runs the 2 MHz record again with every threshold
       45 mV high, each half unit 0.39 % off, all 0.29 % large and the
       replica 20 mV off, the limits of their rows.
     - model bench, project row model_enob_limits at every corner (at least
       9.2 bits; 9.37 at fast_hot).
   * - 27
     - The planted model fault reruns the model ENOB row at every corner, and
       at typical the model bench also runs the 32-level record, so each CI
       run carries that record twice (about 20 CPU minutes each).
     - serious
     - Every model figure has to come from the one bench named model, and
       the record belongs to it at typical. The fault now names the project
       row of the ENOB at the limits, which is judged at slow_hot and
       fast_hot only, so its rerun carries no record. The level runs follow
       the CPU mask rather than the machine's count.
     - signoff's faults check: the patched model bench misses
       model_enob_limits at the hot corners (7.91 bits at slow_hot). The CI
       CPU time is recorded in the README.
   * - 28
     - The agreement row cannot tell the model from the ideal formula: 4 Vin
       - D Vref agrees with the 32 levels within 0.23 mV, the model within
       0.08 mV, and a time constant twice the fitted one would still pass,
       because the amplify phase has settled by the time of the read.
     - minor
     - Not fixed. The row is the specification's. Reading the same runs
       early in p2 would check the model's settling; that is left for the
       next revision of the model.
     - none yet
   * - 29
     - The 9.9 MHz figure repeats the 2 MHz one (60.47 dB both), since the
       model has no sampling bandwidth and no skew between the MDAC's and
       the comparators' sampling.
     - minor
     - Not fixed; the limits of the model are listed in the blocks
       document, section Stage model.
     - none yet
   * - 30
     - The blocks document gave figures of an older run (gain error 0.022 %,
       140 to 195 s of block simulations) and said that a late comparator
       reads low in the model, where only the logic reads it low.
     - minor
     - The figures and the sentence were corrected.
     - none (documents)
