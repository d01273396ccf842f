* Sub-ADC comparator
.subckt comparator inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd vss k=5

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

* inp network: 8 input units, k reference units, 2 boost units
* The 2 um MIM unit (6.3 fF) keeps the network about five times the preamp
* gate, holds MIM mismatch under 2 mV and adds only 0.3 pF to each input
* side for all six comparators.
* The bottom plates drop from the input level to vss in p2, which would leave
* the preamp gates near 0.5 V at slow_cold. The boost units lift them back.
* The k reference units are one instance with m=k. The signoff netlister
* drops .if blocks from a cell, which gave every comparator five units. The
* copies share one mismatch draw, which overstates their mismatch a little.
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
xcrp topp refbotp cap_cmim w=2u l=2u m={k}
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
xcrn topn refbotn cap_cmim w=2u l=2u m={k}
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

* ready
xrdn1 ready latpb rdx vss sg13_lv_nmos w=0.3u l=0.13u $ slow fall, the decoder stacks stay above vss
xrdn2 rdx latnb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp1 ready latpb vdd vdd sg13_lv_pmos w=2u l=0.13u $ rising edge is the timed one
xrdp2 ready latnb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator
