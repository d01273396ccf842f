* Sub-ADC comparator
.subckt comparator inp inn gbp gbn refa refb p1 p1e p2 outp outn ready topp topn refbotp refbotn vdd vss

* local phases
xp1n p1b p1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1p p1b p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp1en p1eb p1e vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1ep p1eb p1e vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2n p2b p2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2p p2b p2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xp2dn p2d p2b vss vss sg13_lv_nmos w=0.5u l=0.13u $ slow fall, bottoms let go after boost
xp2dp p2d p2b vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives four 3u bottom switches
xp2en fireb p2d vss vss sg13_lv_nmos w=1u l=0.13u
xp2ep fireb p2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xfin fire fireb vss vss sg13_lv_nmos w=1u l=0.13u
xfip fire fireb vdd vdd sg13_lv_pmos w=2u l=0.13u

* boost
* Boost rises slowly, after the bottom plates are down, and falls fast,
* before p2d lets them go. Floating bottom plates would follow its fall
* 0.4 V below vss.
xbsn boost p2b vss vss sg13_lv_nmos w=2u l=0.13u $ 4 MIM units, fall under 50 ps
xbsp boost p2b vdd vdd sg13_lv_pmos w=1u l=0.13u $ rise about 0.3 ns

* inp network: 8 input units, 2 boost units
* The 2 um MIM unit (6.3 fF) keeps the network about five times the preamp
* gate, holds MIM mismatch under 2 mV and adds only 0.3 pF to each input
* side for all six comparators.
* The bottom plates drop from the input level to vss in p2, which would leave
* the preamp gates near 0.5 V at slow_cold. The boost units lift them back.
* The k reference units sit outside, in the threshold classes of subadc.sp,
* between topp and refbotp (topn and refbotn).
xsip botp gbp inp vss sg13_lv_nmos w=1u l=0.13u $ 100 ps into 8 units, light on the bootstrap
xzip botp p2d vss vss sg13_lv_nmos w=3u l=0.13u $ settles before fire, kick-back path
xcip1 topp botp cap_cmim w=2u l=2u
xcip2 topp botp cap_cmim w=2u l=2u
xcip3 topp botp cap_cmim w=2u l=2u
xcip4 topp botp cap_cmim w=2u l=2u
xcip5 topp botp cap_cmim w=2u l=2u
xcip6 topp botp cap_cmim w=2u l=2u
xcip7 topp botp cap_cmim w=2u l=2u
xcip8 topp botp cap_cmim w=2u l=2u
xsrpn refbotp p1 refb vss sg13_lv_nmos w=0.3u l=0.13u $ refn through the nmos
xsrpp refbotp p1b refb vdd sg13_lv_pmos w=0.6u l=0.13u $ refp through the pmos
xzrp refbotp p2d vss vss sg13_lv_nmos w=3u l=0.13u $ same as the input side
xcbp1 topp boost cap_cmim w=2u l=2u
xcbp2 topp boost cap_cmim w=2u l=2u
xrtp topp p1eb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small charge injection

* inn network
xsin botn gbn inn vss sg13_lv_nmos w=1u l=0.13u
xzin botn p2d vss vss sg13_lv_nmos w=3u l=0.13u
xcin1 topn botn cap_cmim w=2u l=2u
xcin2 topn botn cap_cmim w=2u l=2u
xcin3 topn botn cap_cmim w=2u l=2u
xcin4 topn botn cap_cmim w=2u l=2u
xcin5 topn botn cap_cmim w=2u l=2u
xcin6 topn botn cap_cmim w=2u l=2u
xcin7 topn botn cap_cmim w=2u l=2u
xcin8 topn botn cap_cmim w=2u l=2u
xsrnn refbotn p1 refa vss sg13_lv_nmos w=0.3u l=0.13u
xsrnp refbotn p1b refa vdd sg13_lv_pmos w=0.6u l=0.13u
xzrn refbotn p2d vss vss sg13_lv_nmos w=3u l=0.13u
xcbn1 topn boost cap_cmim w=2u l=2u
xcbn2 topn boost cap_cmim w=2u l=2u
xrtn topn p1eb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* preamp
* The top plates move against the input, so topp steers the outn side.
xtail tail fire vss vss sg13_lv_nmos w=1u l=0.13u $ weak on purpose, the slow integration is the gain
xinp intn topp tail vss sg13_lv_nmos w=12u l=0.25u $ 3 um2 for offset, about 20 fF of gate
xinn intp topn tail vss sg13_lv_nmos w=12u l=0.25u
xprn intn fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xprp intp fire vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch
* The pull-ups turn off once ready is high, so nothing flows for the rest
* of p2, and the keepers hold the decision from there. The keepers run from
* fire, so they are off in reset.
xrbn readyb ready vss vss sg13_lv_nmos w=0.3u l=0.13u
xrbp readyb ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlgn1 load fire loadx vss sg13_lv_nmos w=1u l=0.13u
xlgn2 loadx readyb vss vss sg13_lv_nmos w=1u l=0.13u
xlgp1 load fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xlgp2 load readyb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrn latn intn vss vss sg13_lv_nmos w=4u l=0.3u $ releases late in the integration, 1.2 um2
xlrp latp intp vss vss sg13_lv_nmos w=4u l=0.3u
xlcn latn latp vss vss sg13_lv_nmos w=3u l=0.2u $ regenerates above threshold at slow_cold
xlcp latp latn vss vss sg13_lv_nmos w=3u l=0.2u
xlln latn load vdd vdd sg13_lv_pmos w=4u l=0.3u $ pull-up, keeps the metastable level above vtn
xllp latp load vdd vdd sg13_lv_pmos w=4u l=0.3u
xlkn latn latp fire vdd sg13_lv_pmos w=0.15u l=1u $ leakage only, light on fire
xlkp latp latn fire vdd sg13_lv_pmos w=0.15u l=1u

* outputs, both low while undecided
xdpn latpb latp vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp latpb latp vdd vdd sg13_lv_pmos w=1u l=0.13u
xdnn latnb latn vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp latnb latn vdd vdd sg13_lv_pmos w=1u l=0.13u
xopn outp latpb vss vss sg13_lv_nmos w=1u l=0.13u
xopp outp latpb vdd vdd sg13_lv_pmos w=2u l=0.13u
xonn outn latnb vss vss sg13_lv_nmos w=1u l=0.13u
xonp outn latnb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ready once decided
* Both sides rise together to about 0.7 V before they part, above the output
* inverters' threshold, so ready must not be their OR. It needs one output
* high and the other side below the low-threshold inverters, 0.45 to 0.50 V
* over the corners, which the undecided level never reaches from above.
xlpn lowp latp vss vss sg13_lv_nmos w=2u l=0.13u $ strong nmos, threshold near vtn
xlpp lowp latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlnn lown latn vss vss sg13_lv_nmos w=2u l=0.13u
xlnp lown latn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* The low-threshold input sits on top of each nmos stack. It is high in
* reset, so the stack node rests at decidedb and its fall at the start of p2
* only pulls the node down from vdd. With the outputs on top the node rests
* at vss and is kicked 0.3 V below it, nearly 1.5 V across the top device.
xan1 decidedb lown ax vss sg13_lv_nmos w=1.5u l=0.13u
xan2 ax outp vss vss sg13_lv_nmos w=1.5u l=0.13u
xan3 decidedb lowp ay vss sg13_lv_nmos w=1.5u l=0.13u
xan4 ay outn vss vss sg13_lv_nmos w=1.5u l=0.13u
xap1 decidedb outp az vdd sg13_lv_pmos w=1u l=0.13u
xap2 decidedb lown az vdd sg13_lv_pmos w=1u l=0.13u
xap3 az outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xap4 az lowp vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdn ready decidedb vss vss sg13_lv_nmos w=0.3u l=0.26u $ slow fall, the decoder stacks stay above vss
xrdp ready decidedb vdd vdd sg13_lv_pmos w=2u l=0.13u $ rising edge is the timed one
.ends comparator
