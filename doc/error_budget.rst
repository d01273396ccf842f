Error budget
============

We size the amplifier from two rows of the specification before anything
else: the residue row (2 mV after a full-scale step, at the end of the
amplify phase, every corner) and the noise row (250 uVrms input-referred,
including 105 C). Temperatures below are 105 C (kT = 5.2e-21 J) and every
voltage is differential unless it says otherwise.

Feedback factor and loop gain
-----------------------------

Each side has Cf = Cu = 436 fF and six half units of Cu/2 (12 um MIM
squares, sized for matching below), so the sampling capacitance is
C_S = 4 Cu = 1.74 pF a side and the residue gain is exactly 4. With about
C_P = 300 fF of parasitic capacitance on a summing node (mostly the input
pair's gates, 12 fF of it extracted wire), the feedback factor is

    beta = Cu / (4 Cu + C_P) = 0.21

The loop does not close at the amplifier output. It passes the level shifter,
whose gain is k_ls = C_ls / (C_ls + C_gate), and the inner hv follower, whose
gain A_sf is only 0.80 to 0.82 because the kit's hv NMOS has a large body
factor and its bulk sits at vss. With C_ls = 6 pF and about 0.17 pF on the
follower gates, k_ls is 0.97 (transfer bench, four corners, extracted core,
signoff run at commit efab21e), so

    f_c = beta * k_ls * A_sf * f_u = 0.17 * f_u

Settling and g_m1
-----------------

The amplify phase is 24 ns long. The decision takes up to 1 ns and the
amplifier is held until then, slewing takes about 2.5 ns, and we keep 0.5 ns
of margin, which leaves 20 ns of linear settling. Eight time constants leave
0.17 mV of a 0.5 V step, so

    tau <= 2.5 ns,  f_c >= 64 MHz at every corner

and the unity-gain frequency of the amplifier must be

    f_u >= 64 MHz / 0.17 = 380 MHz

This is the settling bound of "A 10b 100MS/s 4.5mW Pipelined ADC with a Time
Sharing Technique", equation 1, with C_C / (beta k_ls A_sf) in place of C_L.
With Miller compensation f_u = g_m1 / (2 pi C_C). We pick C_C = 0.76 pF a
side (it also sets the amplifier noise below), so

    g_m1 >= 2 pi * 380 MHz * 0.76 pF = 1.8 mS,  and we design for 2.6 mS

The margin covers the slow corners, where the follower current drops with the
bias current and k_ls A_sf falls with it.

At gm/Id of about 15 in the PMOS input pair (120/0.18) this is 180 uA a
device. Each folding sink carries 340 uA, 94 % of the tail, so a cascode
cuts off only when a full step steers nearly the whole tail to one side.
The first stage takes 0.7 mA.

Finite gain
-----------

A static loop gain T leaves a relative error of 1/T. For 1.0 mV at the
largest residue (0.5 V) we need T >= 500 (54 dB) at the output extremes, so
the amplifier needs

    A0 >= 500 / 0.17 = 2900 (69 dB) at +-0.32 V per side on its outputs

The output swing is larger than the follower swing by 1 / (k_ls A_sf) = 1.27,
so the second stage must keep its gain at +-0.32 V around its common mode.
The kit's lv NMOS has an intrinsic gain of only 15 to 30, so the NMOS
cascodes of the first stage are boosted, and the second stage has PMOS
drivers and hv NMOS loads. The transfer bench holds every current source and
cascode of the amplifier at least 50 mV out of triode at both ends of the
range, and the loop gain there at 60 dB or more.

Residue error parts
-------------------

==========================================  ========  ===================================================
Part                                        Budget    What it needs
==========================================  ========  ===================================================
finite loop gain                            1.0 mV    A0 >= 69 dB at the output extremes
linear settling with the replica lag        0.5 mV    8 tau in 20 ns, and tau / (tau - tau_r) about 1.3
replica against inner follower, static      0.2 mV    equal current density, tau_r = C_L / g_m <= 0.6 ns
charge injection and clock feedthrough      0.2 mV    bottom-plate sampling, p1e before p1, differential
input sampling                              0.1 mV    a 1 V step settled to 25 uV within p1
total                                       2.0 mV    the specification's limit
==========================================  ========  ===================================================

Noise
-----

The noise row is an estimate from .noise in each phase, because ngspice has
no periodic noise analysis. We combine the phases as "Noise analysis of
replica driving technique and its verification to 12-bit 200 MS/s pipelined
ADC", section 2.1, equations 1 to 4, with the gain of 4 of this stage in place
of 8. Referred to the input:

==================================  ===============================================  =========
Part                                Expression                                       Value
==================================  ===============================================  =========
sampling (both sides)               2 kT / C_S                                        77 uV
amplifier in the amplify phase      kT gamma alpha k_ls A_sf / (8 beta C_C), with    113 uV
                                    gamma alpha <= 4
inner and replica followers         2 kT gamma / (16 C_L), and the inner follower    20 uV
                                    inside the loop
reference and feedback switches     their 4kTR filtered by the loop                  20 uV
total                                                                                140 uVrms
==================================  ===============================================  =========

The specification's limit is 250 uVrms. The kT/C noise of the level-shift
capacitor sits behind the amplifier gain and is corrected by the loop. The
next stage's sampling noise belongs to that stage. The noise bench reads
103 to 173 uVrms over the corners with the core extracted (signoff run at
commit efab21e), above this estimate mostly through the boosters and the
second stage, which the table leaves out.

Stability
---------

===================================  ==================================================================
Item                                 Target
===================================  ==================================================================
loop crossover                       75 MHz at the slowest corner (a project row), 150 MHz at the fastest
phase margin                         62 degrees on the schematic, 55 binding (the specification's row)
second-stage pole                    4 x crossover with C_ls, both follower gates and the hv switches as
                                     load, or cancelled by the nulling resistor (R_z about 1/g_m2)
inner follower pole                  8 x crossover: g_m,inner >= 2.5 mS into 0.35 pF (about 5 x at
                                     fast_hot, where the crossover is highest)
feedback switch pole                 8 x crossover: hv NMOS, R_on <= 300 ohm at slow_cold
CMFB loop                            45 degrees or more in p2 and in p1, project rows
===================================  ==================================================================

The CMFB loop runs from the amplifier outputs through the sense capacitors
and the fast error pair to 40 uA of the first-stage top current, and back
through both stages. Its crossover sits at 29 to 50 MHz, and the pole at the
error pair's diode, which carries the whole 40 uA through a short device,
lies far above it. The slow trim path adds a zero near 2 MHz. In p1 the
outputs are tied to vamp, and the sense node is reset to vamp through 62 k,
so it keeps its capacitive divider and the p1 loop crosses near the p2 one.

Power at typical
----------------

============================================================  =========
Consumer                                                      Budget
============================================================  =========
ota: first stage 0.7 mA, second stage 2 x 0.18 mA, CMFB,      1.5 mW
references and level dividers, at 1.2 V
followers: 2 x (0.3 + 0.6) mA at 3.3 V                         5.9 mW
bias with the hv mirror and the vgb diode                      0.3 mW
comparators, decoder, bootstrap and clock inverters            0.3 mW
total                                                          8.0 mW
============================================================  =========

The specification's limit is 12 mW from both rails at 20 MS/s.

Headroom at slow_cold
---------------------

=============================  ===================================  ===========================================
Node                           Level                                Reason
=============================  ===================================  ===========================================
summing node, vcm_in           0.21 vdd (0.23 to 0.28 V)            PMOS input pair and tail need about 0.85 V
folding node                   0.31 to 0.35 V                       one booster Vgs; the sink keeps it all
first-stage output             one PMOS Vsg below vdd               gate of the PMOS second-stage driver
amplifier output               0.476 vdd +- 0.32 V                  +-0.25 V at the follower through 0.97 x 0.81
follower gate                  vcm + Vgs +- 0.25 V, below 2.1 V     the hv transmission gate passes it
follower outputs               0.6 +- 0.25 V                        hv sink keeps 0.2 V
any switch at 0.4 to 0.8 V     hv NMOS on a vddh phase              or a bootstrapped gate, or a level at refp, refn or a rail
=============================  ===================================  ===========================================

Comparators
-----------

The thresholds are +-1/8, +-3/8 and +-5/8 of Vref. The redundancy tolerates
+-62.5 mV of threshold error, and we design the comparators for a 3-sigma
offset of 30 mV against the specification's 45 mV, with a decision within
1 ns for a 1 mV input at slow_cold. The bias must start within 0.5 us of the
end of the ramp (the specification allows 1 us).

Matching
--------

Mismatch is judged at 3 sigma of 30 fixed-seed samples at typical and at
fast_hot (the corner with the largest comparator offset),
each on a short bench of its own (comparator, comparator_ready,
follower_match, mdac_match, ota_offset). The kit draws MOS mismatch once per
instance, including a length term of about 3 nm that does not shrink with
area, and MIM mismatch once per instance as 1 % divided by the square root of
its area in um². Fingers of one instance, and copies made with m=, share one
draw. Wherever matching matters we therefore draw each finger or unit as its
own instance, which is how the silicon behaves.

**Offsets at the residue.** A static offset of the residue does not touch
this stage's decisions. It shifts the next stage's input, which must stay
inside its +-0.5 V range. The residue spans +-Vref/2 = +-0.25 V when the
comparators are ideal, and +-(0.25 + 4 x 45 mV) = +-0.43 V with every
comparator at the specification's offset limit, which leaves 70 mV for
offsets of the residue path. We split it as follows (differential, 3 sigma):

===================================  ==========  ===============================================
Part                                 Budget      Limit of its row
===================================  ==========  ===============================================
replica against inner follower       20 mV       20 mV differential, 14 mV a side (20 / sqrt 2)
amplifier input offset               30 mV       6.5 mV at its input (1 / beta = 4.6)
charge injection and the rest        20 mV       not a row; bottom-plate sampling, differential
===================================  ==========  ===============================================

**Replica slope.** A slope error of the replica against the inner follower
is a gain error of the stage that the loop cannot see. It belongs to the
0.2 mV line "replica against inner follower, static" of the residue budget,
so at a 0.5 V residue it may be 0.04 % differential, or 0.057 % a side.

**Capacitor ratios.** At 10 bits one LSB is 0.977 mV at the input. Each
comparator threshold switches one DAC half unit across Vref, so an error rho
of that half unit against C_F / 2 moves its code edge by 0.125 V x rho at the
input. A DNL within 0.5 LSB needs rho <= 0.39 % for each of the twelve half
units. A common ratio error of C_S against C_F moves the gain (C_S + C_F) /
C_F by 0.75 of itself, so the gain's limit is 0.29 %. With the kit's MIM
mismatch the 9.075 um half unit gave 0.30 to 0.49 % (mdac_match bench,
typical), so the half unit is now 12 um a side (216 fF), which gives an
expected 0.31 % at 3 sigma.

Budget against the model
------------------------

The model bench measures the same parts again at each corner from its own
block simulations, so its record is a check of the budget. At typical
(``signoff sim -j 1 signoff/sicard.toml model --corner typical`` at commit
09baaf7, 4096-point records) it found the parts below.

=====================================  ===============  ===========================
Part                                   Budget           Model bench, typical
=====================================  ===============  ===========================
loop gain at 1 kHz                     54 dB or more    70.7 dB
settling time constant                 2.5 ns or less   1.89 ns, slew 0.255 V/ns
replica lag into 3 pF                  0.6 ns or less   0.54 ns
sampling noise, input-referred         102 uV           82.5 uV
amplifier noise, input-referred        105 uV           120.9 uV
total noise                            150 uV           146.3 uV
comparator thresholds                  within 62.5 mV   within 0.75 mV
stage gain error                       0.1 % (stretch)  0.029 %
=====================================  ===============  ===========================

The amplifier's noise is 15 % over its line and the sampling noise 19 %
under, because C_S grew to 1.74 pF a side when the half units were enlarged
for matching. The total stays inside the budget. With the ideal 8-bit
backend the model reaches 9.75 bits at 2 MHz (limit 9.2), and 9.68 to 9.82
bits over the four corners with 16384 points (doc/fft.rst).
