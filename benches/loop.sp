SICARD loop: amplify-state stability with switches and both followers in the loop
* Double injection (voltage, then current) at two breaks: between the inner
* follower outputs and the feedback switches (differential), and between the
* CMFB sense node and the error-pair gate (common mode), the latter in p2 and
* again in p1. benches/loop.tcl turns the responses into loop gain and
* margins.

.include ../circuits/bias.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/core.sp
.include ../circuits/mdac.sp

.param period=50n
.param ph=1
.param dacon=1
.param hsumv=0.25
.param hgatev=1.5

* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcms vcm_s 0 0.6
rcm vcm_s vcm 10
xccm vcm 0 cap_cmim w=115u l=115u
vrefp refp_s 0 0.85
rrefp refp_s refp 10
xcrefp refp 0 cap_cmim w=115u l=115u
vrefn refn_s 0 0.35
rrefn refn_s refn 10
xcrefn refn 0 cap_cmim w=115u l=115u

* input at zero, so D = 0 and both follower outputs sit near 0.6 V
vinp inp_s 0 0.6
rinp inp_s inp 25
vinn inn_s 0 0.6
rinn inn_s inn 25

* phases: ph = 1 clocks them from the p1 state at t = 0,
* ph = 0 holds the amplify state
vp1 p1_s 0 pulse({vdd*ph} 0 23.9n 100p 100p 25.9n {period})
rp1 p1_s p1 50
vp1e p1e_s 0 pulse({vdd*ph} 0 23.6n 100p 100p 26.2n {period})
rp1e p1e_s p1e 50
vp2 p2_s 0 pulse({vdd*(1-ph)} {vdd} 25n 100p 100p 23.9n {period})
rp2 p2_s p2 50
vrdy rdy_s 0 pulse({vdd*(1-ph)} {vdd} 26n 100p 100p 22.9n {period})
rrdy rdy_s ready 50
vp1h p1h_s 0 pulse({vddh*ph} 0 23.9n 100p 100p 25.9n {period})
rp1h p1h_s p1h 50
vp1hb p1hb_s 0 pulse({vddh*(1-ph)} {vddh} 23.9n 100p 100p 25.9n {period})
rp1hb p1hb_s p1hb 50
vp2h p2h_s 0 pulse({vddh*(1-ph)} {vddh} 25n 100p 100p 23.9n {period})
rp2h p2h_s p2h 50

* DAC lines for D = 0: half units 1 to 3 up, 4 to 6 down, after ready
vup up_s 0 pulse({vdd*(1-ph)*dacon} {vdd*dacon} 26.3n 100p 100p 22.6n {period})
rup up_s up 50
vupb upb_s 0 pulse({vdd-vdd*(1-ph)*dacon} {vdd-vdd*dacon} 26.3n 100p 100p 22.6n {period})
rupb upb_s upb 50
voff off 0 0
von on 0 {vdd}

* blocks
xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd 0 bootstrap_switch
xbsn inn gbn p1 vdd 0 bootstrap_switch
xmdac inp inn sump sumn fbmp fbmn refp refn vcm_in gbp gbn up up up off off off upb upb upb on on on
+ off off off up up up on on on upb upb upb p1 p1e p2h vdd 0 mdac
xdut sump sumn fbcp fbcn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cms cmg vdd vddh 0 core

* next-stage load as in the stage bench: 3 pF a side behind an hv switch on
* p2h, reset to the opposite reference in p1
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* loop breaks, transparent at dc and in the transient
vbp fbmp fbcp dc 0 ac 0
vbn fbmn fbcn dc 0 ac 0
ibp 0 fbcp dc 0 ac 0
ibn 0 fbcn dc 0 ac 0
vbc cmg cms dc 0 ac 0
ibc 0 cms dc 0 ac 0

* bench dc paths for the nodes that only capacitors hold in p2
* Each hold source is servoed at dc onto its mid-p2 level, because the input
* pair's gate leakage (up to 0.2 nA hot) shifts a summing node by up to 0.2 V
* through 1 G. The servo reads the node through a filter that a 1 F bench
* capacitor freezes at every ac frequency, so it acts at dc alone.
bhsum hsum 0 v = {hsumv} + 100 * ({hsumv} - v(sumfilter))
bhgate hgate 0 v = {hgatev} + 100 * ({hgatev} - v(gatefilter))
rsfp sump sumfilter 2G
rsfn sumn sumfilter 2G
csf sumfilter 0 1
rgfp xdut.gatep gatefilter 2G
rgfn xdut.gaten gatefilter 2G
cgf gatefilter 0 1
rhsp sump hsum 1G
rhsn sumn hsum 1G
rhgp xdut.gatep hgate 1G
rhgn xdut.gaten hgate 1G
rhcp xdut.ampp cms 2G
rhcn xdut.ampn cms 2G

.control
set num_threads=1

* mid-p2 levels from the second clocked cycle, since the first starts with
* the bootstrap capacitors empty. A 100 ps step and 20 points a decade move
* no figure by more than 0.1 degree or 0.01 mV against 50 ps and 40 points
* (typical, extracted core) and save a fifth of the run.
save v(sump) v(xdut.gatep) v(cms)
tran 50p 90n 0 100p
meas tran tsum find v(sump) at=87n
meas tran tgate find v(xdut.gatep) at=87n
meas tran tcms find v(cms) at=87n
set target_sum = $&tsum
set target_gate = $&tgate
set target_cms = $&tcms

* amplify-state operating point, held at the mid-p2 levels
alterparam ph=0
alterparam hsumv = $target_sum
alterparam hgatev = $target_gate
reset
op
let hsum = v(sump)
let hgate = v(xdut.gatep)
let hcms = v(cms)
let dsum = abs(hsum - $target_sum) * 1000
let dgate = abs(hgate - $target_gate) * 1000
let dcms = abs(hcms - $target_cms) * 1000
echo "held_sum_v = $&hsum"
echo "held_gate_v = $&hgate"
echo "held_cmfb_v = $&hcms"
echo "held_sum_delta_mv = $&dsum"
echo "held_gate_delta_mv = $&dgate"
echo "held_cmfb_delta_mv = $&dcms"

* differential loop
set wr_singlescale
set wr_vecnames
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
ac dec 20 1k 3g
wrdata loop_dv.dat v(fbcp) v(fbcn) v(fbmp) v(fbmn)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = -0.5
ac dec 20 1k 3g
wrdata loop_di.dat i(vbp) i(vbn)
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0

* common-mode loop at the CMFB line
alter @vbc[acmag] = 1
ac dec 20 1k 3g
wrdata loop_cv.dat v(cms) v(cmg)
alter @vbc[acmag] = 0
alter @ibc[acmag] = 1
ac dec 20 1k 3g
wrdata loop_ci.dat i(vbc)
alter @ibc[acmag] = 0

* DAC capacitors floating with the amplifier released: the state that the
* hold until ready keeps the loop out of
alterparam dacon=0
reset
op
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
ac dec 20 1k 3g
wrdata loop_fv.dat v(fbcp) v(fbcn) v(fbmp) v(fbmn)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = -0.5
ac dec 20 1k 3g
wrdata loop_fi.dat i(vbp) i(vbn)
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0

* common-mode loop in p1: the level-shifter switches tie the outputs to vamp
* and the sense node is reset to vamp
alterparam ph=1
alterparam dacon=1
reset
op
alter @vbc[acmag] = 1
ac dec 20 1k 3g
wrdata loop_pv.dat v(cms) v(cmg)
alter @vbc[acmag] = 0
alter @ibc[acmag] = 1
ac dec 20 1k 3g
wrdata loop_pi.dat i(vbc)
.endc
.end
