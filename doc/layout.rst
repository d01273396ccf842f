Core layout
===========

The core (amplifier, both level shifters and both follower pairs) is drawn
by layout/core.py from the kit's parameterised cells, one PCell a device.
``make layout`` writes build/layout/core.gds and ``make plot`` redraws the
picture below from it. The script reads every device's W, L, finger count
and nets from the circuit decks when it runs, so a resize in circuits/ needs
no edit of the script. Only a new device needs a line in its floorplan.

.. image:: core_layout.png
   :width: 40%

Floorplan
---------

The rows run from the follower sinks at the bottom to the bias at the top.
The left half of the picture carries the p side (ampp, gatep, fbp, outp) and
the right half is drawn as its mirror from the partner devices.

=====================  ==========================================================
Row                    Contents
=====================  ==========================================================
sinks                  follower sinks, one inner finger pair to two replica pairs
followers              inner and replica followers, interleaved 1:2 with end
                       dummies, and the level-shifter switches between the halves
level caps             both level-shift capacitors side by side and mirrored, the
                       common-mode sense capacitors at the ends
loads                  second-stage loads over two rows, with room to double
second stage pmos      drivers and the zero resistors
miller                 both Miller capacitors in the middle, the level dividers
                       and their decoupling beside them
cascodes               nmos and pmos cascodes, boosters and their loads
fold                   folding sinks and the input pair in one row
top sources            fixed, error-pair and trim top sources
nmos and pmos bias     reference branch, common-mode error pairs, hold logic
=====================  ==========================================================

Matching
--------

The input pair is one row of fingers in a common-centroid ABBA BAAB pattern
by finger pairs, in its own well. Inner and replica followers and their
sinks are interleaved one inner pair to two replica pairs (BAB), with
dummies at both ends. The Miller capacitors and the level-shift capacitors
are matched pairs placed side by side and mirrored about the core's axis.

Wiring
------

The wiring follows one fixed pattern and nothing is routed by search. Every
source, drain, gate and plate is lifted on its own Metal2 stub into the
channel between its row and the next, and each net has one Metal3 track in a
channel. A net that reaches more than one channel gets one Metal4 trunk, and
vss, vdd and vddh run on trunks at both sides. Signal trunks keep away from
the capacitors that carry amp, gate or out1. Every port is labelled on metal
in the top cell. p2h reaches no device of the core and is labelled on a
pad.

Checks and extraction
---------------------

``signoff run signoff/core.toml`` runs DRC, LVS and a capacitance-only
extraction of the core and simulates the open-loop bench on the extracted
netlist. Every bench of signoff/sicard.toml with the core simulates the
same extraction. The planted fault in tests/faults moves one finger pair of
the common-centroid input pair to the other side, and LVS catches it.

The wired nodes that cost phase margin carry the following extracted wiring
capacitance a side (all wiring capacitance on the net, to ground and to
other nets), read from the extracted core of ``signoff run
signoff/sicard.toml`` at commit efab21e. The core is 176.7 x 301.3 um and
carries 2.46 pF of wiring capacitance in all.

===================================  =========
Node                                 fF a side
===================================  =========
summing node (sump, sumn)            12
folding node                         68
first-stage output (out1n, out1p)    92
amplifier output (ampp, ampn)        131
follower gate                        54
feedback plate (fbp, fbn)            24
===================================  =========

The amplifier output is the largest, because it runs to the bottom plate of
the 6 pF level-shift capacitor, the Miller resistor and the sense capacitor
in three rows. Most of the first-stage output is the coupling between the
drain and source strips of the 76-finger pmos cascode xm7 (about 35 fF),
which a smaller cascode would cut only at the cost of its saturation
voltage. With the extraction the differential phase margin falls by 3.5 to
3.8 degrees against the schematic (loop bench, four corners).
