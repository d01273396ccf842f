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
       like every other cycle. The logic bench assertion comes with the
       logic (listed as pending).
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
     - vamp at 0.49 vdd and no follower over-range.
     - covered when the corners are closed: a closed-loop dc transfer at
       slow_cold over the full range (listed as pending).
   * - 9
     - A 32-cycle stage transient at reltol 1e-4 costs 5 to 25 minutes a
       corner, so four corners and an extracted repeat overrun the CI aim.
     - minor
     - A 10-cycle worst-case sequence at every corner; long records belong
       to the model and to make targets.
     - CPU time of the typical stage deck and the CI wall time are recorded
       in the README.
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
as rows 12 to 19.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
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
