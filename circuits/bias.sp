* constant-gm bias for both rails

.subckt bias vdd vddh vss vcm ibias_ota vsink vgb vddoff

* constant-gm loop
* The gm device is an lv PMOS like the ota input pair. Over the four corners
* its gm stays within -12 % and +9 % of typical (the rppd moves 10 %), while
* the current moves from -33 % (slow_cold) to +43 % (fast_hot).
xpa pg pg vdd vdd sg13_lv_pmos w=8u l=1u            ; gm/Id about 10 at typical, moderate inversion
xpb ng pg src vdd sg13_lv_pmos w=32u l=1u ng=4      ; four fingers of xpa, K = 4
xres vdd src vss rppd w=0.5u l=17.5u                ; 9 kohm, 10 uA per branch at typical

* Self-cascoded NMOS mirror: a plain one, even at l=8u, ran 8 % apart
* between its 0.3 V diode and the 0.7 V drain at pg, and pulled the loop
* current up with vdd.
xna1 na ng vss vss sg13_lv_nmos w=4u l=2u ng=2       ; two units, bottom in triode
xna2 pg ng na vss sg13_lv_nmos w=32u l=0.5u ng=2     ; two units, wide top shields the bottom
xnb1 nb ng vss vss sg13_lv_nmos w=4u l=2u ng=2       ; as xna1
xnb2 ng ng nb vss sg13_lv_nmos w=32u l=0.5u ng=2     ; as xna2

* start-up
xsu start vss vdd vdd sg13_lv_pmos w=0.15u l=20u     ; always on, 0.3 uA
xss1 ns ng vss vss sg13_lv_nmos w=2u l=2u            ; one unit, 5 uA, holds start near 5 mV once live
xss2 start ng ns vss sg13_lv_nmos w=16u l=0.5u       ; one unit
xsi pg start vss vss sg13_lv_nmos w=1u l=0.5u        ; pulls pg down while ng is dead

* ota sink
xno1 no ng vss vss sg13_lv_nmos w=8u l=2u ng=4       ; four units, 20 uA
xno2 ibias_ota ng no vss sg13_lv_nmos w=64u l=0.5u ng=4

* hv mirror
xnh1 nh ng vss vss sg13_lv_nmos w=2u l=2u            ; one unit, 5 uA reference
xnh2 casc ng nh vss sg13_lv_nmos w=16u l=0.5u        ; one unit
* The cascode gate sits on vdd: it keeps vddh off the lv drain and turns the
* hv branch off while vdd is absent.
xch ph vdd casc vss sg13_hv_nmos w=4u l=0.45u        ; wide, so casc stays near 0.3 V at slow_cold
xph ph ph vddh vddh sg13_hv_pmos w=2u l=1u ng=2      ; two 1 um fingers, 5 uA
xps vsink ph vddh vddh sg13_hv_pmos w=10u l=1u ng=10 ; ten fingers, 25 uA
xpg vgb ph vddh vddh sg13_hv_pmos w=15u l=1u ng=15   ; fifteen fingers, 37.5 uA

* output diodes
xds vsink vsink vss vss sg13_hv_nmos w=10u l=2u      ; one follower sink finger
xdg vgb vgb vcm vss sg13_hv_nmos w=7.8u l=0.7u       ; one follower finger, source on vcm

* vddh alone
* With vdd absent the follower drains sit at vddh while their gates would
* drift near vss. vddoff then rises to three Vgs and turns on a keeper in each
* level shifter, which ties the follower gate to vgb. xinj meanwhile draws a
* small reference from ph, so xpg keeps vgb one diode above vcm (now 0 V)
* and the sinks stay biased. Once vdd is up, vddoff falls to vss.
xu1 pu pu vddh vddh sg13_hv_pmos w=0.5u l=2u         ; diode drop ahead of xu2
xu2 vddoff vdd pu vddh sg13_hv_pmos w=0.5u l=20u     ; weak pull-up, 0.06 uA with vdd up
xdn vddoff vdd vss vss sg13_hv_nmos w=1u l=0.45u     ; overrides xu2 once vdd passes 0.4 to 0.7 V
xinj ph vddoff vss vss sg13_hv_nmos w=0.5u l=10u     ; 1 to 2 uA at 1.5 to 2.5 V on vddoff
xcl1 vddoff vddoff cl vss sg13_hv_nmos w=0.5u l=1u   ; clamp, three Vgs
xcl2 cl cl cl2 vss sg13_hv_nmos w=0.5u l=1u
xcl3 cl2 cl2 vss vss sg13_hv_nmos w=0.5u l=1u

.ends bias
