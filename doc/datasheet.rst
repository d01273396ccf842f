SICARD front stage datasheet
============================

SICARD is the first stage of a 10-bit, 20 MS/s pipelined ADC on IHP SG13G2.
It samples a 1.0 Vpp differential input without a sample-and-hold, resolves
it with six comparators into D from -3 to 3, and drives the residue
4 Vin - D Vref (Vref = 0.5 V differential) into the 3 pF a side of the next
stage through a replica source follower. The amplifier runs from the 1.2 V
core supply, and the followers and the level shifter's gate side from 3.3 V.
The stage logic joins D with the next stages' 8-bit code into the 10-bit
word. The amplifier, its level shifters and followers form the drawn core;
the other blocks are SPICE netlists and the logic is SystemVerilog.

Operating conditions
--------------------

=====================  ==========================================  ===============
Quantity               Range                                       Note
=====================  ==========================================  ===============
vdd                    1.08 to 1.32 V                              sg13_lv devices
vddh                   3.0 to 3.6 V                                sg13_hv followers
Temperature            -40 to 105 C
Input                  1.0 Vpp differential at 0.6 V common mode   25 ohm a side
refp, refn             0.85 V and 0.35 V                           10 ohm, 20 pF
vcm                    0.6 V                                       10 ohm, 20 pF
Sample rate            20 MS/s, p1 0 to 24 ns, p2 25 to 49 ns      100 ps edges
Load                   3 pF a side, sampled in p2
=====================  ==========================================  ===============

The phases come from outside the IP at both rail levels (p1, p1e, p2 at vdd;
p1h, p1hb, p2h, p2hb at vddh). The hv phases must stay in their p2 state
until vdd is within 10 % of its level.

Ports
-----

=============================  =====  ==============================================
Port                           Dir    Function
=============================  =====  ==============================================
inp, inn                       in     differential input
refp, refn, vcm                in     references and common mode
p1, p1e, p2                    in     sample, early sample end, amplify (vdd level)
p1h, p1hb, p2h, p2hb           in     the same phases at the vddh level
outp, outn                     out    residue, replica follower outputs
t1 .. t6                       out    comparator decisions, -5/8 to +5/8 of Vref
vdd, vddh, vss                 power  core, follower and ground rails
=============================  =====  ==============================================

The logic (``stage_logic``) has the ports listed in the blocks document,
section Stage logic: the comparators' t and ready in, the DAC lines up and
dn out, and the registered code and word.

Figures
-------

Every row of the specification and of the project is in the table, with the
figure at each corner where it runs. The Netlist column says what was
simulated: ``extracted`` for the benches that hold the drawn core (its
capacitance-only extraction, the other blocks from their netlists),
``schematic`` for a bench without the core, ``model`` for the real-number
model under Verilator, ``RTL`` for the logic's simulations, and ``routed``
for the OpenROAD flow's layout. A 3 sigma row shows both ends of its
samples. Noise is an estimate from ``.noise`` in each phase, since ngspice
has no periodic noise analysis.

.. include:: datasheet_rows.rst

Plots
-----

Each plot is drawn by ``doc/plots.py`` from the same signoff run as the table,
and names its commit.

.. figure:: model_residue.png

   Residue of the model against the stage on transistors (extracted core) at
   the 32 levels, typical.

.. figure:: settling.png

   Amplify phase after a full-scale step at the corner with the largest
   residue error.

.. figure:: loop.png

   Loop gain and phase in the amplify state, switches and both followers in
   the loop.

.. figure:: spectrum.png

   Output spectrum of the model with the ideal 8-bit backend, 2 MHz input at
   -0.5 dBFS, typical.

.. figure:: core_layout.png

   The drawn core (176.7 x 301.3 um).
