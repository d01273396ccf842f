* ota: folded-cascode first stage, common-source second stage
.subckt ota inp inn outp outn vcm_in vamp ibias p1 p2 ready p1h p2h cms cmg vdd vss

* reference branch
xmref ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u          ; 20 uA in from the bias block, 5 uA/um
xmnref nbias nbias vss vss sg13_lv_nmos w=8u l=2u         ; 20 uA, 10 uA/um for the sinks
xmpn nbias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
xmncd vbnc vbnc vss vss sg13_lv_nmos w=1.6u l=2u            ; weak diode lifts the nmos cascode gate
xmpncd vbnc ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
xmpcd vbpc vbpc vdd vdd sg13_lv_pmos w=1.5u l=1u              ; weak diode for the pmos cascode gate
xmnpcd vbpc nbias vss vss sg13_lv_nmos w=8u l=2u

* input pair and tail
xmtail tail ibias vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14   ; 350 uA
xm1 fold_n inp tail tail sg13_lv_pmos w=80u l=0.18u ng=16   ; 175 uA, gm 2.5 mS
xm2 fold_p inn tail tail sg13_lv_pmos w=80u l=0.18u ng=16

* folding sinks and cascodes
xm3 fold_n nbias vss vss sg13_lv_nmos w=140u l=2u ng=28     ; 350 uA, half the tail stays in the cascode
xm4 fold_p nbias vss vss sg13_lv_nmos w=140u l=2u ng=28
xm5 out1n vbnc fold_n vss sg13_lv_nmos w=60u l=0.8u ng=12
xm6 out1p vbnc fold_p vss sg13_lv_nmos w=60u l=0.8u ng=12
xm7 out1n vbpc top_n vdd sg13_lv_pmos w=80u l=0.6u ng=16
xm8 out1p vbpc top_p vdd sg13_lv_pmos w=80u l=0.6u ng=16
xm9 top_n dtop vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7      ; 175 uA, all of it set by the cmfb
xm10 top_p dtop vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7

* second stage
xm11 outp out1n vss vss sg13_lv_nmos w=8u l=0.3u ng=2      ; 180 uA
xm12 outn out1p vss vss sg13_lv_nmos w=8u l=0.3u ng=2
xm13 outp ibias vdd vdd sg13_lv_pmos w=72u l=1u ng=12      ; 180 uA at 5 uA/um
xm14 outn ibias vdd vdd sg13_lv_pmos w=72u l=1u ng=12

* miller compensation
xcc1 ccp out1n cap_cmim w=21.3u l=21.3u                      ; 0.68 pF
xcc2 ccn out1p cap_cmim w=21.3u l=21.3u
xrz1 ccp outp vss rppd w=1u l=2.3u                           ; 600 ohm, about 1/gm2
xrz2 ccn outn vss rppd w=1u l=2.3u

* hold until ready
xnand hold p2 ready vdd vss ota_nand
xinv release hold vdd vss ota_inv
xmsh fold_n fold_p hold vss ota_fold_short                    ; folding nodes sit near 0.25 V
xmsp top_n top_p release vdd ota_top_short                    ; cascode sources sit near vdd
* The Miller node holds its difference for about 150 ns against the
* cascodes alone, so p1 also shorts it through an hv switch on p1h.
xmso out1n out1p p1h vss ota_miller_short

* common-mode feedback
xcsp outp cms cap_cmim w=8u l=8u                             ; 96 fF sense
xcsn outn cms cap_cmim w=8u l=8u
xcrp crp_a crp_b cap_cmim w=5.8u l=5.8u                      ; 50 fF refresh
xcrn crn_a crn_b cap_cmim w=5.8u l=5.8u
xs1 crp_a cmref p1h vss ota_cmfb_switch
xs2 crp_b cmref p1h vss ota_cmfb_switch
xs3 crn_a cmref p1h vss ota_cmfb_switch
xs4 crn_b cmref p1h vss ota_cmfb_switch
xs5 crp_a outp p2h vss ota_cmfb_switch
xs6 crp_b cms p2h vss ota_cmfb_switch
xs7 crn_a outn p2h vss ota_cmfb_switch
xs8 crn_b cms p2h vss ota_cmfb_switch

* error pair drives the top sources
* The pair is degenerated so that the cm loop crosses near 60 MHz, well
* below the pole at dtop, while still covering the whole top current.
xme1 dtop cmg es1 vss sg13_lv_nmos w=16u l=0.5u
xme2 dref cmref es2 vss sg13_lv_nmos w=16u l=0.5u
xre1 es1 etail vss rppd w=1u l=10u                           ; 2.6 k
xre2 es2 etail vss rppd w=1u l=10u
xmet etail nbias vss vss sg13_lv_nmos w=64u l=2u ng=4       ; 160 uA
xmd dtop dtop vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2        ; 80 uA mirrors 2.2x, so the pole at dtop sits near 500 MHz
xmdr dref dref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2

* common-mode levels
xr1 vdd cmref vss rppd w=0.5u l=117u                         ; 61 k, cmref at 0.49 vdd
xr2 cmref vcm_in vss rppd w=0.5u l=64.6u                     ; 34 k
xr3 vcm_in vss vss rppd w=0.5u l=48.5u                       ; 25 k, vcm_in at 0.21 vdd
xccm cmref vss cap_cmim w=18u l=18u                          ; 0.5 pF
xcvcm vcm_in vss cap_cmim w=26u l=26u                        ; 1 pF

* vamp meets the amplifier outputs through the level-shifter switches in
* p1, so it gets its own divider to keep cmref and vcm_in quiet
xr4 vdd vamp vss rppd w=0.5u l=117u
xr5 vamp vss vss rppd w=0.5u l=113u                          ; 0.49 vdd
xcvamp vamp vss cap_cmim w=26u l=26u                         ; 1 pF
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
