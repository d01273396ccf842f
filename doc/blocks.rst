Blocks and ports
================

Every block is a hand-written SPICE subcircuit in ``circuits/``, one block a
file, with its ports in the order below. The core is the drawn block and is
the signoff cell for the amplifier, the level shifters and the followers.

Levels
------

===========  =====================================  ===========================
Net          Level                                  Source
===========  =====================================  ===========================
vdd          1.08 / 1.20 / 1.32 V                   bench, ``{vdd}``
vddh         3.0 / 3.3 / 3.6 V                      bench, ``{vddh}``
vcm          0.60 V                                 bench, 10 ohm, 20 pF MIM
refp, refn   0.85 V, 0.35 V (Vref = 0.5 V diff.)    bench, 10 ohm, 20 pF MIM
inp, inn     0.60 V common mode, +-0.25 V a side    bench, 25 ohm a side
p1, p1e, p2  0 to vdd, 100 ps edges, 50 ohm         bench
p1h, p1hb,   0 to vddh, 100 ps edges, 50 ohm        bench
p2h, p2hb
===========  =====================================  ===========================

The hv phases must stay in their p2 state (p1h and p2h at vss, p1hb at vddh)
until vdd is within 10 % of its level. With vdd absent, an hv switch on a
vddh-level phase would see the whole of vddh from gate to source, since both
of its sides sit near vss.

Ports
-----

==================  ==========================================================================
Block               Ports
==================  ==========================================================================
bias                vdd vddh vss vcm ibias_ota vsink vgb vddoff
ota                 inp inn outp outn vcm_in vamp ibias p1 p2 ready p1h p2h cms cmg vdd vss
level_shifter       amp gate vamp vgb vddoff p1h p1hb vddh vss
follower_pair       gate fb out vsink vddh vss
core                sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h
                    p1hb p2h cms cmg vdd vddh vss
mdac                inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn up1..up6 upb1..upb6
                    dn1..dn6 dnb1..dnb6 p1 p1e p2h vdd vss
bootstrap_switch    in gate p1 vdd vss
comparator          inp inn gbp gbn refa refb p1 p1e p2 outp outn ready topp topn refbotp refbotn
                    vdd vss
comparator_k1,      inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd vss
comparator_k3,
comparator_k5
decoder             t1..t6 ready1..ready6 p2 up1..up6 upb1..upb6 dn1..dn6 dnb1..dnb6 ready
                    vdd vss
subadc              inp inn gbp gbn refp refn p1 p1e p2 t1..t6 up1..up6 upb1..upb6 dn1..dn6
                    dnb1..dnb6 ready vdd vss
stage               inp inn refp refn vcm p1 p1e p2 p1h p1hb p2h p2hb outp outn t1..t6 vdd vddh
                    vss
==================  ==========================================================================

The ota and the core bring the CMFB line out twice: cms is the node that the
sense capacitors drive and cmg the gate of the error pair. The stage joins
them. Split like this, the loop bench can break the CMFB loop itself, which a
probe at the follower outputs would miss.

The DAC controls differ from the first plan, which had one up and one down
line for each of three capacitors. Each DAC capacitor is two half units, and a
half unit has three states in p2 (floating until ready, then refp or refn), so
three lines a capacitor cannot say "not yet" and "half and half" at once. We
give each half unit its own comparator instead. With thermometer outputs,
half unit j follows comparator j, and capacitor i is the pair of half units i
and i + 3, so it goes up when both of its comparators are high, down when both
are low, and half and half otherwise, exactly as before.

==========  ===============================================================
Line        Meaning
==========  ===============================================================
up\ *j*     p2 and ready and t\ *j*: positive half unit j to refp, negative to refn
dn\ *j*     p2 and ready and not t\ *j*: positive half unit j to refn, negative to refp
upb, dnb    complements, for the PMOS refp switches
ready       AND of the six comparators' ready, or the timeout after p2 rises
==========  ===============================================================

Each comparator samples the input on eight MIM units and its reference on k
units, resets both top plates to vdd in p1e and takes every bottom plate to
vss in p2, so both sides present the same impedance to the latch. Two more
units a side, driven from vss to vdd in p2, lift the top plates back toward
the middle of the latch's input range. The comparator cell is the core
without its reference units. The three threshold classes in subadc.sp
(comparator_k1, comparator_k3, comparator_k5) add k units a side, each its
own instance, so that every unit draws its own mismatch.

A comparator raises ready only once it has decided. Both latch sides rise
together to about 0.7 V before they part, above the output inverters'
threshold, so ready needs one output high and the other side below a
low-threshold inverter (0.45 to 0.50 V over the corners), which the
undecided level never reaches from above.

The refp switches are PMOS (gate on upb\ *j* on the positive side, dnb\ *j*
on the negative side) and the refn switches NMOS (dn\ *j* positive, up\ *j*
negative). Comparator j has the threshold (2j - 7)/8 of Vref, so t1 is the
lowest (-5/8) and t6 the highest (+5/8), and D = t1 + ... + t6 - 3.

Amplifier
---------

The ota is a folded cascode with a PMOS input pair, followed by a
common-source stage with PMOS drivers and hv NMOS loads, Miller compensated
with a series zero resistor. The kit's lv NMOS has an intrinsic gain of only
15 to 30, so each NMOS cascode gate is driven by a one-device booster that
holds its folding node one Vgs above vss. The PMOS drivers hold the
first-stage outputs one PMOS Vsg below vdd, which leaves the boosted NMOS
stack room at every corner.

The common mode is held by two paths. Most of the first stage's top current
is fixed. A fast, undegenerated error pair, driven from the sense capacitors
on the outputs, sets 40 uA of it, and a slow pair of 4 uA integrates the
remaining error on 1.5 pF and trims the top sources, so the mirrors' ratio
errors leave no offset at dc. In p1 the level shifters tie the outputs to
vamp and the sense node is reset to vamp through 62 k, so every amplify
phase starts from the same charge.

From the end of p1 until ready, the amplifier is held: the tail is tied to
both folding nodes, so the input pair has no drain-source voltage, and a
transmission gate shorts the first-stage outputs. A fold short alone would
not hold, because the boosters hold the folding nodes harder than a switch
can pull them. The hold bench checks this with ready 27.7 ns late.

Bias outputs
------------

=========  ==================================================================
Output     What the loads expect
=========  ==================================================================
ibias_ota  sinks 20 uA at typical out of the ota's diode-connected
           sg13_lv_pmos (w=4u l=0.5u) at vdd; constant gm
vsink      gate of the hv sinks: a diode-connected sg13_hv_nmos w=10u l=2u
           at 25 uA, so each 0.3 mA sink is twelve such fingers
vgb        vcm plus one follower Vgs: an sg13_hv_nmos diode w=7.8u l=0.7u
           (one follower finger) at 37.5 uA with its source on vcm
vddoff     vss while vdd is up; three hv Vgs (1.5 to 2.5 V) while vdd is
           absent, which keeps the hv mirror running and turns on the level
           shifters' keepers, so the follower gates sit on vgb
=========  ==================================================================

Stage logic
-----------

The stage logic in ``rtl/`` is the sub-ADC decoder with the D register and
the digital correction, in synthesisable SystemVerilog (top ``stage_logic``,
with ``subadc_decoder`` and ``correction``). Its bit i stands for comparator
i + 1 of the netlists, so ``t[0]`` is t1 at -5/8 of Vref and ``t[5]`` is t6
at +5/8.

============  ===  =====  ==========================================================
Port          Dir  Width  Meaning
============  ===  =====  ==========================================================
clk           in   1      conversion clock, rises on the falling edge of p2
rst_n         in   1      asynchronous reset, active low
p2            in   1      amplify phase
late          in   1      timeout: p2 through the stage's fixed delay (1.8 ns at typical)
t             in   6      comparator decisions, valid once the matching ready_in is high
ready_in      in   6      comparator i has decided; low through p1
backend_code  in   8      backend code B of the previous sample
up, dn        out  6      half unit i to refp (up) or refn (dn) on the positive side
ready         out  1      p2 and either all six ready_in or late
code          out  3      registered D + 3 of the last sample
word          out  10     corrected output word, 128 (D + 3) + B
============  ===  =====  ==========================================================

The DAC path is combinational. Through p1 and from the rise of p2 until
ready, every line is low and the amplifier is held. When the last comparator
becomes ready, or at the timeout if one is still undecided, ready rises and
each half unit takes its line at once: up when its comparator decided high,
dn otherwise. Up and dn are never high together. All lines fall with p2.

A comparator that is not ready at the timeout reads low for the rest of p2,
even if it decides later. A latch that is open in p2 until late holds which
comparators were not ready at that moment, so no line moves twice in one
amplify phase and the registered code always matches the levels that the DAC
took. The latch stays closed through p1. Late falls with p2, on the clock
edge that registers the code, and a latch that opened again there would let
a late decision into the register whenever the clock edge comes a little
after p2 falls. The
redundancy of the stage covers such a late comparator, since only one whose
input lies near its threshold is slow.

============  ================  ======  ==============================================
Register      Clock             Reset   Content
============  ================  ======  ==============================================
missed        p2 and not late   0       comparators not ready when late rose (a latch)
code          clk               0       number of comparators decided high, D + 3
word          clk               0       128 code + backend_code, one clk edge later
============  ================  ======  ==============================================

The backend takes its code from the residue on the same p2 edge that
registers D, and the word pairs the two one clk edge later
(``BACKEND_LATENCY`` = 1). With D + 3 from 0 to 6 and B from 0 to 255 the
word spans 0 to 1023, so the redundancy needs no clipping. For example, at an input of 0.2 V the comparators up to +3/8 of
Vref decide high, so D = 2 and the residue is 4 x 0.2 - 2 x 0.5 = -0.2 V.
The backend gives B = 76 and the word is 128 x 5 + 76 = 716, which is
0.7 x 1024 truncated.

The logic bench (``benches/logic.tcl``) builds a Verilator testbench around
the stage model, its backend and ``stage_logic``. It runs 1440 cycles, which
cover every D, both full-scale ends, both sides of each threshold, comparators
held late by the bench and two resets in mid-run. It checks the lines against
ready and the model's decisions and checks every word against its own
computation and against the input, then prints ``failures``. The same bench
runs the testbench twice, the second time with clk 250 ps after the fall of
p2 and the next stage's code launched 0.3 ns after clk, and then runs the
reset test in Icarus, which starts each of eight input vectors from
an unknown state, asserts reset and prints ``unknown_outputs``, the number of
output bits left at x or z.

Stage logic implementation
--------------------------

The stage logic (``rtl/stage_logic.sv`` with the decoder and the correction)
is built on the kit's sg13g2 standard cells by the stock OpenROAD flow.
``flow/flow.tcl`` runs it from synthesis to the final layout with
``flow/config.mk`` and ``flow/stage_logic.sdc``, then times the routed layout
again, one corner to an openroad session, and prints the three figures of
the flow bench. ``make flow`` runs the same script alone into
``build/flow``. The flow repairs setup and hold at the slow and fast corners
together, with a 0.1 ns hold margin. Its own final report mixes the two
corners in one session, which is why we time each of them on its own.

Every time is counted from the rising edge of clk (50 ns), which is the
falling edge of p2.

==============  ==========================================  ==========================================
Port            Constraint                                  Reason
==============  ==========================================  ==========================================
t, ready_in     arrive by 28 ns, held 1 ns past the edge    decided 0.5 to 3 ns after p2 rises at
                                                            25 ns, reset when p1 rises
p2, late        no register path                            reach only the DAC lines
backend_code    0.3 to 10 ns                                launched by the next stage on clk
rst_n           0.5 to 10 ns                                recovery and removal are checked
code, word      10 ns before the next edge, 0.2 ns hold     registers on clk, 10 fF each
up, dn, ready   2 ns from t, ready_in, p2 and late          MDAC switch drivers, 20 fF each
==============  ==========================================  ==========================================

A set_max_delay from an input port counts the port's input delay but not the
edge of its clock. The inputs that reach the DAC lines are therefore referred
to virtual clocks at their own edges (decision at 28 ns, amplify at 25 ns,
amplify_late at 27 ns) with no delay, so the 2 ns bound holds the logic
alone. For example, ready_in[0] to dn[1] takes 1.48 ns at the slow corner.
Every figure carries a 5 % derate, early and late, on cells and nets. The
kit's extraction rules hold one corner only, so we scale the extracted wire
RC by 1.1 at the slow corner and by 0.9 at the fast one.

======  ======================================  =============
Corner  Liberty                                 Wire RC
======  ======================================  =============
slow    sg13g2_stdcell_slow_1p08V_125C          x 1.1
fast    sg13g2_stdcell_fast_1p32V_m40C          x 0.9
======  ======================================  =============

The figures below were printed by
``signoff sim signoff/sicard.toml flow --corner typical`` at commit 257fde2
(setup_slack_ns = 0.716, hold_slack_ns = 0.127, route_violations = 0).

=====================================  ============================================
Result                                 Value
=====================================  ============================================
Synthesised cells                      104 (13 sg13g2_dfrbpq_1, 6 sg13g2_dlhq_1)
Placed design                          2357 um2, 44 % of the core
Worst setup slack, slow                0.716 ns
Worst setup slack, fast                1.487 ns
Worst hold slack, slow                 0.236 ns
Worst hold slack, fast                 0.127 ns
Detailed routing violations            0
Stock flow run time                    141 s wall on two cores
=====================================  ============================================

The six ``missed`` latches (sg13g2_dlhq_1) take ready_in on the rise of
late, which is no clock, so OpenSTA reports their gates as unclocked and
leaves them untimed. That capture is asynchronous by design. A comparator
that decides right at the timeout may be taken either way, and both codes are
inside the stage's redundancy, because only a comparator whose input is near
its threshold is that slow.

The bench figures are the worse of the two corners. The flow's ``make lvs``
fails as installed and is not run, and the final GDS gets no DRC run beyond
the router's own checks.

Stage model
-----------

``model/stage.sv`` holds ``stage_model``, a real-number model of the whole
stage for records that are too long for ngspice and for the logic's
testbench. It keeps the stage's ports on the logic side and has no supply,
reference or bias pins. Its parameters come from block simulations at one
corner (see below), and with no parameter file it runs with those of the
typical corner.

=========  ==========  ==================================================================
Port       Type        Meaning
=========  ==========  ==================================================================
p1         in, logic   sample phase; the input is held when it falls, and its rise resets
                       the comparators and the amplifier
p2         in, logic   amplify phase; the residue is judged when it falls
vin        in, real    differential input, V
up, dn     in, [5:0]   half unit i to +Vref/2 (up) or -Vref/2 (dn); neither: floating,
                       and the amplifier stays held until a line moves
t          out, [5:0]  comparator i above its threshold, t[0] at -5/8 Vref, valid once ready[i]
ready      out, [5:0]  comparator i decided; low through p1
late       out, logic  p2 delayed by the decoder's timeout, low again when p2 falls
residue    out, real   replica output, differential, V
=========  ==========  ==================================================================

The model follows the stage's own equations, with Vref = 0.5 V:

- When p1 falls, the MDAC holds ``v_s = vin + sigma_s n_1``, and the
  cycle's amplifier noise ``sigma_a n_2`` is drawn too. Both are Gaussian
  from ``$dist_normal`` with an explicit seed.
- After p2 rises, comparator i takes
  ``t_i = t_1mV + tau_reg ln(1 mV / |vin - V_i|)`` to decide, then sets
  t[i] and ready[i], even after the timeout; it is the stage logic that
  reads a comparator still undecided when late rises as low.
- When the DAC lines move, the inner follower heads for

  ``y_ideal = (1 + sum w_i) v_s - sum w_i s_i Vref``, and
  ``y_final = y_ideal T / (1 + T) + c(y_ideal) + (1 + sum w_i) sigma_a n_2``,

  where both sums run over the half units with exactly one line set, s_i
  is +1 for up and -1 for dn, and ``w_i = C_i / C_F``. A floating half unit
  keeps its charge. With ``w_i = 0.5`` this is ``4 v_s - D Vref`` with
  ``D = sum (up - dn) / 2``.
- The inner follower moves as ``dy/dt = (y_final - y) / tau``, at most SR,
  from where it stands, so lines that move one at a time restart the
  settling.
  The replica follows it into its load as
  ``dr/dt = ((1 + b_r) y + a_r - r) / tau_r``, and the residue output is r.
  It is refreshed every 0.5 ns in p2, a quarter step off the edges of p2,
  so a reader at the fall of p2 sees the last refresh and never races the
  model.
- In p1 the amplifier is reset to ``y = 0``.

The 8-bit backend in ``model/backend.sv`` samples the residue as p2 falls
and gives ``B = clamp(floor((r + 0.5 V) / 1 V x 256), 0, 255)``, and the
10-bit word is ``128 (D + 3) + B``. ``model/bench.sv`` drives the model with
an ideal decoder (lines move once every comparator is ready or late) and
writes each conversion. An invalid line pair (up and dn together) raises ``$error``.

The parameter file is given by ``+stage_parameters=FILE`` (or the
``PARAMETERS`` parameter) as ``name value`` lines in volts and seconds,
``dac_weight i value`` and ``threshold i value`` for the six units, and
``compression level error`` for the table. ``+stage_seed=N`` and
``+stage_noise=0`` override ``SEED`` and ``NOISE``.

=============================  ===========================================================  ==========
Parameter                      Block simulation (model bench)                               Typical
=============================  ===========================================================  ==========
w_i (dac_weight)               MDAC alone, each bottom plate driven at 1 MHz, charge into   0.5000
                               the summing node against that of Cf, mean of both sides
T (loop_gain)                  amplify state held at dc, differential injection at the      70.7 dB
                               loop break, -v(fb, follower) / v(fb, MDAC) at 1 kHz
c (compression table)          same state, residue swept from -0.6 to 0.6 V at dc: error    0.07 mV
                               of the inner output less its straight line within 0.25 V     at 0.5 V
a_r, b_r (replica)             same sweep: replica less inner follower within 0.5 V         0, 0
tau_r (replica_tau)            same state, replica against inner from 5 to 30 MHz into      0.54 ns
                               3 pF behind the next stage's switch
tau, SR (tau, slew)            one clocked cycle, residue step to 0.5 V: settling time      1.89 ns,
                               against ln(1/level) from 1/50 to 1/5000 of the step, and     0.25 V/ns
                               the steepest slope over 200 ps
V_i (threshold)                each comparator class and sign, binary search to 0.5 mV      within
                                                                                            0.75 mV
                                                                                            of ideal
t_1mV, tau_reg                 the ready edges of those searches, overdrives of 1 mV up     0.73 ns,
                                                                                            0.034 ns
timeout                        decoder with no comparator ready: its late line after p2     1.72 ns
sigma_s, sigma_a               .noise in the sample state and at the replica outputs in     82.5 uV,
                               the amplify state, combined by the noise bench's post        121 uV
=============================  ===========================================================  ==========

The compression table is indexed by y_ideal, and its straight part is left
out because the finite loop gain comes from T. We read T at 1 kHz and not
from the dc sweep, because at 105 C the summing nodes' leakage competes with
the bench's gigaohm paths at dc. At fast_hot the sweep's slope reads
59.6 dB, and 68.4 dB with paths ten times lower, against 67.3 dB at 1 kHz.

Model bench
~~~~~~~~~~~

The ``model`` bench is a command (``benches/model.tcl``) that runs at every
corner on the cells core (extracted), mdac, bias, bootstrap_switch,
comparator and decoder, all from ``$SIGNOFF_NETLIST``, with the corner's
``$SIGNOFF_HEADER``. It runs its ten decks (``benches/model_*.sp``) three at
a time on one thread each, fits the parameters, builds the model under
Verilator in the run folder and converts three records:

- 4096 conversions of a coherent sine at -0.5 dBFS, 409 periods (1.997 MHz)
  and 2027 periods (9.898 MHz). SNDR comes from an FFT of the 10-bit words
  (``benches/spectrum.tcl``), the signal bin against every other bin but dc,
  and ``ENOB = (SNDR - 1.76 dB) / 6.02 dB``.
- The stage gain: two levels 30 mV either side of the middle of each D,
  without noise. The gain error is the mean slope of the residue against 4.
- At typical only, the 32 levels of ``benches/levels.tcl`` (the whole stage
  on transistors), each converted once without noise. The figure is the
  worst residue difference.

The bench also runs the 2 MHz record with every static error at the limit
of its row (thresholds 45 mV high, each half unit 0.39 % off and all
0.29 % large, the replica 20 mV off), because the corner's own parameters
come from circuits without mismatch, and prints ``enob_at_limits_bits``.

The bench fails when a deck fails or a measure is missing. It prints its
CPU time, about 70 s a corner for the block simulations on the merged
extraction and 21 to 28 s for the Verilator build and the records; the
32-level record adds about 20 CPU minutes at typical. The figures at each
corner are in the datasheet, and the 16384-point spectra in
``doc/fft.rst``.

The model is memoryless from one conversion to the next and has no
bandwidth in its sampling network, so the 9.9 MHz record differs from the
2 MHz one only by the order of its codes. It leaves out charge injection,
mismatch and the next stage's charge kick at the start of p2, which the
replica clears within a few nanoseconds. At slow_cold the amplify step
rings (5 % overshoot at about 200 MHz), and the model follows its envelope
with one time constant. ``make fft CORNER=...`` runs the bench with records
of 16384 conversions, and ``make fft-all`` writes the four corners to
``doc/fft.rst``.
