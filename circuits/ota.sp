* ota: folded-cascode first stage, common-source second stage
.subckt ota inp inn outp outn vcm_in vamp ibias p1 p2 ready p1h p2h cms cmg vdd vss

* reference branch
xmref ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u          ; 20 uA in from the bias block
xmpn nbias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
xmnref nbias nbias vss vss sg13_lv_nmos w=12u l=2u          ; one 20 uA finger of every nmos mirror

* nmos cascode boosters
* The kit's lv nmos has an intrinsic gain of only 15 to 30, so each cascode
* gate is driven by a one-device booster. It holds its folding node one Vgs
* above vss and multiplies the output resistance of the nmos side by its
* gain of 4 to 6. The load is a resistor and not a current source: with a
* megohm on the cascode gate the operating point of the amplify state failed
* to converge at fast_hot.
xrbln vdd g5n vss rhigh w=0.5u l=7.5u                       ; 20 k, 8 to 45 uA
xrblp vdd g5p vss rhigh w=0.5u l=7.5u
xmbn g5n fold_n vss vss sg13_lv_nmos w=8u l=1u              ; folding node at 0.31 to 0.35 V over the corners
xmbp g5p fold_p vss vss sg13_lv_nmos w=8u l=1u

* pmos cascode gate
* An hv diode sets it. Its Vsg falls faster with temperature than that of the
* lv cascode, so the top sources get more room cold, where the second-stage
* drivers leave the pmos stack most headroom, and about 0.21 V at fast_hot.
xmpcd vbpc vbpc vdd vdd sg13_hv_pmos w=64u l=0.45u ng=8
xmnpcd vbpc nbias vss vss sg13_lv_nmos w=12u l=2u

* second-stage load gate
* Fed from vdd through a resistor and not from ibias, so the second stage
* runs at 100 to 130 uA at 1.08 V, where its swing is tight, and near
* 280 uA at fast_hot, where the driver Vsg must hold the top stack.
xrpl vdd nload vss rppd w=0.5u l=55u                         ; 29 k, 20 uA at typical
xmnl nload nload vss vss sg13_hv_nmos w=80u l=0.8u ng=8

* fixed part of the top current
xmnf vtopf nbias vss vss sg13_lv_nmos w=12u l=2u
xmdf vtopf vtopf vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10   ; mirrored 5x into xm9, xm10

* input pair and tail
xmtail tail ibias vdd vdd sg13_lv_pmos w=72u l=0.5u ng=18   ; 360 uA
xm1 fold_n inp tail tail sg13_lv_pmos w=120u l=0.18u ng=24  ; 180 uA, gm 2.6 mS
xm2 fold_p inn tail tail sg13_lv_pmos w=120u l=0.18u ng=24

* folding sinks and cascodes
xm3 fold_n nbias vss vss sg13_lv_nmos w=204u l=2u ng=17     ; 340 uA: a cascode cuts off only beyond 94 % of the tail
xm4 fold_p nbias vss vss sg13_lv_nmos w=204u l=2u ng=17
xm5 out1n g5n fold_n vss sg13_lv_nmos w=54u l=0.5u ng=9
xm6 out1p g5p fold_p vss sg13_lv_nmos w=54u l=0.5u ng=9
* The pmos stack must fit into one driver Vsg, 0.43 V at fast_hot, so the
* cascode and the top sources run near 1 uA/um.
xm7 out1n vbpc top_n vdd sg13_lv_pmos w=380u l=0.2u ng=76
xm8 out1p vbpc top_p vdd sg13_lv_pmos w=380u l=0.2u ng=76
xm9 top_n vtopf vdd vdd sg13_lv_pmos w=250u l=0.3u ng=50    ; fixed, 100 uA
xm10 top_p vtopf vdd vdd sg13_lv_pmos w=250u l=0.3u ng=50
xm9c top_n dtop vdd vdd sg13_lv_pmos w=130u l=0.15u ng=26   ; error pair, 40 uA
xm10c top_p dtop vdd vdd sg13_lv_pmos w=130u l=0.15u ng=26
xm9t top_n trim vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8      ; slow trim, 10 to 30 uA
xm10t top_p trim vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8

* second stage
* The pmos drivers hold the first-stage outputs one pmos Vsg below vdd, which
* leaves the boosted nmos stack room at every corner. At 0.25 um the driver
* has the Vsg of a 0.5 um device of the same W/L at a quarter of its gate
* capacitance, which keeps the first-stage output pole well above the
* crossover.
xm11 outp out1n vdd vdd sg13_lv_pmos w=70u l=0.25u ng=14    ; 180 uA at typical
xm12 outn out1p vdd vdd sg13_lv_pmos w=70u l=0.25u ng=14
xm13 outp nload vss vss sg13_hv_nmos w=720u l=0.8u ng=72    ; hv, a quarter of the lv output conductance
xm14 outn nload vss vss sg13_hv_nmos w=720u l=0.8u ng=72

* miller compensation
xcc1 out1n ccp cap_cmim w=22.5u l=22.5u                      ; 0.76 pF, bottom plate on the resistor side
xcc2 out1p ccn cap_cmim w=22.5u l=22.5u
xrz1 ccp outp vss rppd w=1u l=5.75u                          ; 1.5 k, zero near 200 MHz
xrz2 ccn outn vss rppd w=1u l=5.75u

* hold until ready
* The boosters hold the folding nodes far harder than any switch can, so a
* fold short alone passes most of the input current. From the end of p1 to
* ready the tail is therefore tied to both folding nodes, which leaves the
* input pair without drain-source voltage and the folds with their usual
* current, and a transmission gate holds the Miller nodes against what still
* leaks. The tail stays free in p1, so the slow trim learns the common-mode
* balance of the working amplifier. Tied down through p1 as well, it left
* the output common mode 30 to 50 mV off in p2 at the slow corners.
xnand hold p2 ready vdd vss ota_nand
xinv release hold vdd vss ota_inv
xnor steer p1 ready vdd vss ota_nor
xmsh fold_n fold_p hold vss ota_fold_short
xmsp top_n top_p release vdd ota_top_short
xmhn tail steer fold_n vss sg13_lv_nmos w=20u l=0.13u ng=4
xmhp tail steer fold_p vss sg13_lv_nmos w=20u l=0.13u ng=4
xmon out1n hold out1p vss sg13_lv_nmos w=12u l=0.13u ng=2
xmop out1n release out1p vdd sg13_lv_pmos w=24u l=0.13u ng=4
* The Miller node holds its difference for about 150 ns against the
* cascodes alone, so p1 also shorts it through an hv switch on p1h.
xmso out1n out1p p1h vss ota_miller_short

* common-mode feedback
* In p1 the level shifters tie the outputs to vamp, and the sense node is
* reset to vamp as well. Every amplify phase therefore starts from the same
* charge, and no switch touches the outputs while they swing.
* The reset goes through 62 k. Through the switch alone the sense node
* followed vamp, and so the outputs, without the capacitive divider, and the
* p1 loop kept only 43 to 48 deg. In steady state the node moves only by the
* few mV between cmref and vamp, so the slow reset costs nothing.
xcsp cms outp cap_cmim w=10u l=10u                           ; 150 fF
xcsn cms outn cap_cmim w=10u l=10u
xs1 cms cmsr p1h vss ota_cmfb_switch
xrs cmsr vamp vss rppd w=0.5u l=120u

* error pair
* Undegenerated in weak inversion, so it fits under cmref at slow_cold, and
* it sets only 40 uA of the top current, which keeps the loop near 50 MHz.
xme1 dtop cmg etail vss sg13_lv_nmos w=80u l=0.5u ng=16
xme2 dref cmref etail vss sg13_lv_nmos w=80u l=0.5u ng=16
xmet etail nbias vss vss sg13_lv_nmos w=24u l=2u ng=2       ; 40 uA
xmd dtop dtop vdd vdd sg13_lv_pmos w=65u l=0.15u ng=13      ; short, to keep the pole at dtop high
xmdr dref dref vdd vdd sg13_lv_pmos w=65u l=0.15u ng=13

* slow path
* A 4 uA pair with a mirror load integrates the common-mode error on xcs and
* drives the trim sources, so the ratio errors of the fixed part and of the
* error pair leave no dc offset. Its zero sits near 2 MHz.
xms1 trim cmg stail vss sg13_lv_nmos w=4u l=1u
xms2 sd cmref stail vss sg13_lv_nmos w=4u l=1u
xmst stail nbias vss vss sg13_lv_nmos w=2.4u l=2u
xmsd sd sd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmsm trim sd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xcs trim vdd cap_cmim w=31.6u l=31.6u                        ; 1.5 pF

* common-mode levels
* cmref and vamp at 0.476 vdd centre the output swing between the drivers
* and the loads at slow_hot; vcm_in at 0.21 vdd
xr1 vdd cmref vss rppd w=0.5u l=121.4u
xr2 cmref vcm_in vss rppd w=0.5u l=61.6u
xr3 vcm_in vss vss rppd w=0.5u l=48.6u
xccm cmref vss cap_cmim w=18u l=18u                          ; 0.5 pF
xcvcm vcm_in vss cap_cmim w=26u l=26u                        ; 1 pF

* vamp meets the amplifier outputs through the level-shifter switches in
* p1, so it gets its own divider to keep cmref and vcm_in quiet. Its
* capacitor is kept small: vamp has to follow the outputs in p1, and any lag
* there is phase lost in the p1 common-mode loop.
xr4 vdd vamp vss rppd w=0.5u l=118.7u
xr5 vamp vss vss rppd w=0.5u l=107.8u
xcvamp vamp vss cap_cmim w=7u l=7u                           ; 75 fF
.ends ota
.subckt ota_nand y a b vdd vss
xmp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 y a mid vss sg13_lv_nmos w=1u l=0.13u
xmn2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
* With both inputs falling together the gates kick the stack node 0.3 V
* below vss, so it carries a small MIM to hold the top device under 1.5 V.
xcmid mid vss cap_cmim w=3.7u l=3.7u                         ; 20 fF
.ends ota_nand

.subckt ota_nor y a b vdd vss
xmp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp2 y b mid vdd sg13_lv_pmos w=2u l=0.13u
xmn1 y a vss vss sg13_lv_nmos w=1u l=0.13u
xmn2 y b vss vss sg13_lv_nmos w=1u l=0.13u
.ends ota_nor

.subckt ota_inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends ota_inv

* switches, kept as subcircuits so that the switches bench sweeps these very devices
.subckt ota_fold_short a b gate vss
xn a gate b vss sg13_lv_nmos w=4u l=0.13u
.ends ota_fold_short

.subckt ota_top_short a b gate vdd
xp a gate b vdd sg13_lv_pmos w=8u l=0.13u
.ends ota_top_short

.subckt ota_miller_short a b gate vss
xn a gate b vss sg13_hv_nmos w=1.5u l=0.45u
.ends ota_miller_short

.subckt ota_cmfb_switch a b gate vss
xn a gate b vss sg13_hv_nmos w=0.6u l=0.45u
.ends ota_cmfb_switch
