* Sub-ADC decoder and DAC line drivers
.subckt decoder t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6 p2 up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6 dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 ready vdd vss

* timeout, 1.8 ns after p2 at typical, 2.7 ns at slow_cold
* A comparator still undecided then reads as low and its half unit goes down.
* An RC delay, because a chain of long-channel inverters overshoots vdd by
* 0.3 V on the 100 ps p2 edge. The pmos resets it at once when p2 falls.
xtdp delayed p2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ 100 fF back up within 0.3 ns
xtdn discharge p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtdr discharge delayed vss rppd w=0.5u l=40u $ 21 k
xtdc delayed vss cap_cmim w=8u l=8u $ 100 fF, 2.1 ns
xtln late delayed vss vss sg13_lv_nmos w=0.5u l=0.13u
xtlp late delayed vdd vdd sg13_lv_pmos w=1u l=0.13u
xtbn timeoutb late vss vss sg13_lv_nmos w=0.5u l=0.13u
xtbp timeoutb late vdd vdd sg13_lv_pmos w=1u l=0.13u

* all ready
xlowreadyn1 lowreadyb ready1 lowreadyx vss sg13_lv_nmos w=2u l=0.13u
xlowreadyn2 lowreadyx ready2 lowreadyy vss sg13_lv_nmos w=2u l=0.13u
xlowreadyn3 lowreadyy ready3 vss vss sg13_lv_nmos w=2u l=0.13u
xlowreadyp1 lowreadyb ready1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlowreadyp2 lowreadyb ready2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlowreadyp3 lowreadyb ready3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhighreadyn1 highreadyb ready4 highreadyx vss sg13_lv_nmos w=2u l=0.13u
xhighreadyn2 highreadyx ready5 highreadyy vss sg13_lv_nmos w=2u l=0.13u
xhighreadyn3 highreadyy ready6 vss vss sg13_lv_nmos w=2u l=0.13u
xhighreadyp1 highreadyb ready4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhighreadyp2 highreadyb ready5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xhighreadyp3 highreadyb ready6 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ready = all ready or timeout
xrin1 readyi lowreadyb rix vss sg13_lv_nmos w=2u l=0.13u
xrin2 readyi highreadyb rix vss sg13_lv_nmos w=2u l=0.13u
xrin3 rix timeoutb vss vss sg13_lv_nmos w=2u l=0.13u
xrip1 riy lowreadyb vdd vdd sg13_lv_pmos w=4u l=0.13u $ series pair, the timed edge
xrip2 readyi highreadyb riy vdd sg13_lv_pmos w=4u l=0.13u
xrip3 readyi timeoutb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrbn readyb readyi vss vss sg13_lv_nmos w=0.5u l=0.13u
xrbp readyb readyi vdd vdd sg13_lv_pmos w=1u l=0.13u
xron ready readyb vss vss sg13_lv_nmos w=1u l=0.13u $ amplifier release line
xrop ready readyb vdd vdd sg13_lv_pmos w=2u l=0.13u

* enable = p2 and ready
xenn1 enableb p2 enx vss sg13_lv_nmos w=2u l=0.13u
xenn2 enx readyi vss vss sg13_lv_nmos w=2u l=0.13u
xenp1 enableb p2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xenp2 enableb readyi vdd vdd sg13_lv_pmos w=2u l=0.13u
xeon enable enableb vss vss sg13_lv_nmos w=3u l=0.13u $ twelve pmos gates and the footer
xeop enable enableb vdd vdd sg13_lv_pmos w=6u l=0.13u

* shared footer of the twelve line gates
* The footer node is held at vdd until enable, and the interlock input sits
* on top of each stack. No stack node then floats in p1, and none is kicked
* below vss when the gate that stays off sees its interlock fall.
xfoot foot enable vss vss sg13_lv_nmos w=12u l=0.13u $ six stacks discharge through it at once
xfootp foot enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* half unit 1
xtb1n tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup1n1 up1n dnb1 up1x vss sg13_lv_nmos w=2u l=0.13u $ waits for the other pair to be off
xup1n2 up1x t1 foot vss sg13_lv_nmos w=2u l=0.13u
xup1p1 up1n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup1p2 up1n t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup1p3 up1n dnb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup1dn up1 up1n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup1dp up1 up1n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb1dn upb1 up1 vss vss sg13_lv_nmos w=1u l=0.13u
xupb1dp upb1 up1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn1n1 dn1n upb1 dn1x vss sg13_lv_nmos w=2u l=0.13u
xdn1n2 dn1x tb1 foot vss sg13_lv_nmos w=2u l=0.13u
xdn1p1 dn1n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn1p2 dn1n tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn1p3 dn1n upb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn1dn dn1 dn1n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn1dp dn1 dn1n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb1dn dnb1 dn1 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb1dp dnb1 dn1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* half unit 2
xtb2n tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup2n1 up2n dnb2 up2x vss sg13_lv_nmos w=2u l=0.13u
xup2n2 up2x t2 foot vss sg13_lv_nmos w=2u l=0.13u
xup2p1 up2n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup2p2 up2n t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup2p3 up2n dnb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup2dn up2 up2n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup2dp up2 up2n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb2dn upb2 up2 vss vss sg13_lv_nmos w=1u l=0.13u
xupb2dp upb2 up2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn2n1 dn2n upb2 dn2x vss sg13_lv_nmos w=2u l=0.13u
xdn2n2 dn2x tb2 foot vss sg13_lv_nmos w=2u l=0.13u
xdn2p1 dn2n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn2p2 dn2n tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn2p3 dn2n upb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn2dn dn2 dn2n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn2dp dn2 dn2n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb2dn dnb2 dn2 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb2dp dnb2 dn2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* half unit 3
xtb3n tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup3n1 up3n dnb3 up3x vss sg13_lv_nmos w=2u l=0.13u
xup3n2 up3x t3 foot vss sg13_lv_nmos w=2u l=0.13u
xup3p1 up3n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup3p2 up3n t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup3p3 up3n dnb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup3dn up3 up3n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup3dp up3 up3n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb3dn upb3 up3 vss vss sg13_lv_nmos w=1u l=0.13u
xupb3dp upb3 up3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn3n1 dn3n upb3 dn3x vss sg13_lv_nmos w=2u l=0.13u
xdn3n2 dn3x tb3 foot vss sg13_lv_nmos w=2u l=0.13u
xdn3p1 dn3n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn3p2 dn3n tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn3p3 dn3n upb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn3dn dn3 dn3n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn3dp dn3 dn3n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb3dn dnb3 dn3 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb3dp dnb3 dn3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* half unit 4
xtb4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup4n1 up4n dnb4 up4x vss sg13_lv_nmos w=2u l=0.13u
xup4n2 up4x t4 foot vss sg13_lv_nmos w=2u l=0.13u
xup4p1 up4n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup4p2 up4n t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup4p3 up4n dnb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup4dn up4 up4n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup4dp up4 up4n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb4dn upb4 up4 vss vss sg13_lv_nmos w=1u l=0.13u
xupb4dp upb4 up4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn4n1 dn4n upb4 dn4x vss sg13_lv_nmos w=2u l=0.13u
xdn4n2 dn4x tb4 foot vss sg13_lv_nmos w=2u l=0.13u
xdn4p1 dn4n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn4p2 dn4n tb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn4p3 dn4n upb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn4dn dn4 dn4n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn4dp dn4 dn4n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb4dn dnb4 dn4 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb4dp dnb4 dn4 vdd vdd sg13_lv_pmos w=2u l=0.13u

* half unit 5
xtb5n tb5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb5p tb5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup5n1 up5n dnb5 up5x vss sg13_lv_nmos w=2u l=0.13u
xup5n2 up5x t5 foot vss sg13_lv_nmos w=2u l=0.13u
xup5p1 up5n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup5p2 up5n t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup5p3 up5n dnb5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup5dn up5 up5n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup5dp up5 up5n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb5dn upb5 up5 vss vss sg13_lv_nmos w=1u l=0.13u
xupb5dp upb5 up5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn5n1 dn5n upb5 dn5x vss sg13_lv_nmos w=2u l=0.13u
xdn5n2 dn5x tb5 foot vss sg13_lv_nmos w=2u l=0.13u
xdn5p1 dn5n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn5p2 dn5n tb5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn5p3 dn5n upb5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn5dn dn5 dn5n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn5dp dn5 dn5n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb5dn dnb5 dn5 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb5dp dnb5 dn5 vdd vdd sg13_lv_pmos w=2u l=0.13u

* half unit 6
xtb6n tb6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtb6p tb6 t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup6n1 up6n dnb6 up6x vss sg13_lv_nmos w=2u l=0.13u
xup6n2 up6x t6 foot vss sg13_lv_nmos w=2u l=0.13u
xup6p1 up6n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xup6p2 up6n t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup6p3 up6n dnb6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xup6dn up6 up6n vss vss sg13_lv_nmos w=1.5u l=0.13u $ 20 fF of switch gates and wire
xup6dp up6 up6n vdd vdd sg13_lv_pmos w=3u l=0.13u
xupb6dn upb6 up6 vss vss sg13_lv_nmos w=1u l=0.13u
xupb6dp upb6 up6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdn6n1 dn6n upb6 dn6x vss sg13_lv_nmos w=2u l=0.13u
xdn6n2 dn6x tb6 foot vss sg13_lv_nmos w=2u l=0.13u
xdn6p1 dn6n enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn6p2 dn6n tb6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn6p3 dn6n upb6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn6dn dn6 dn6n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdn6dp dn6 dn6n vdd vdd sg13_lv_pmos w=3u l=0.13u
xdnb6dn dnb6 dn6 vss vss sg13_lv_nmos w=1u l=0.13u
xdnb6dp dnb6 dn6 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends decoder
