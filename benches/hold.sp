SICARD hold: amplifier output before ready
* A warm-up cycle samples +0.499 V and amplifies it with D = +3. The second
* cycle samples -0.499 V, and ready stays low for 27.7 ns after p2 rises,
* with p2 stretched to match. Until ready the DAC plates float and Cf pulls
* the summing nodes up to 0.18 V the wrong way, so any current that the hold
* lets through moves the outputs. The first 2 ns of p2 are left out: there
* the next stage's load and the feedback plates kick the outputs through the
* followers, and no hold inside the amplifier can stop that.

.include ../circuits/bias.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/core.sp
.include ../circuits/mdac.sp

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

* inputs, +0.499 V then -0.499 V
vinp inp_s 0 pwl(0 0.8495 50n 0.8495 50.1n 0.3505)
rinp inp_s inp 25
vinn inn_s 0 pwl(0 0.3505 50n 0.3505 50.1n 0.8495)
rinn inn_s inn 25

* phases, 100 ps edges; the second p2 and ready stay high to the end
vp1 p1_s 0 pwl(0 {vdd} 23.9n {vdd} 24n 0 50n 0 50.1n {vdd} 73.9n {vdd} 74n 0)
rp1 p1_s p1 50
vp1e p1e_s 0 pwl(0 {vdd} 23.6n {vdd} 23.7n 0 50n 0 50.1n {vdd} 73.6n {vdd} 73.7n 0)
rp1e p1e_s p1e 50
vp2 p2_s 0 pwl(0 0 25n 0 25.1n {vdd} 48.9n {vdd} 49n 0 75n 0 75.1n {vdd})
rp2 p2_s p2 50
vrdy rdy_s 0 pwl(0 0 26n 0 26.1n {vdd} 48.9n {vdd} 49n 0 102.7n 0 102.8n {vdd})
rrdy rdy_s ready 50
vp1h p1h_s 0 pwl(0 {vddh} 23.9n {vddh} 24n 0 50n 0 50.1n {vddh} 73.9n {vddh} 74n 0)
rp1h p1h_s p1h 50
vp1hb p1hb_s 0 pwl(0 0 23.9n 0 24n {vddh} 50n {vddh} 50.1n 0 73.9n 0 74n {vddh})
rp1hb p1hb_s p1hb 50
vp2h p2h_s 0 pwl(0 0 25n 0 25.1n {vddh} 48.9n {vddh} 49n 0 75n 0 75.1n {vddh})
rp2h p2h_s p2h 50

* DAC lines: D = +3 after the first ready, D = -3 after the second
vup up_s 0 pwl(0 0 26.3n 0 26.4n {vdd} 48.9n {vdd} 49n 0)
rup up_s up 50
vupb upb_s 0 pwl(0 {vdd} 26.3n {vdd} 26.4n 0 48.9n 0 49n {vdd})
rupb upb_s upb 50
vdn dn_s 0 pwl(0 0 103n 0 103.1n {vdd})
rdn dn_s dn 50
vdnb dnb_s 0 pwl(0 {vdd} 103n {vdd} 103.1n 0)
rdnb dnb_s dnb 50

* blocks
xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd 0 bootstrap_switch
xbsn inn gbn p1 vdd 0 bootstrap_switch
xmdac inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn up up up up up up upb upb upb upb upb upb
+ dn dn dn dn dn dn dnb dnb dnb dnb dnb dnb p1 p1e p2h vdd 0 mdac
xdut sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cmfb cmfb vdd vddh 0 core

* next-stage load as in the stage bench
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* bench path for the CMFB sense node, as in the stage bench
rcmp xdut.ampp cmfb 2G
rcmn xdut.ampn cmfb 2G

.control
set num_threads=1
save v(xdut.ampp) v(xdut.ampn)
tran 50p 104n

* movement of the amplifier's differential output until ready
let amp = v(xdut.ampp) - v(xdut.ampn)
meas tran amp_start find amp at=77n
meas tran amp_high max amp from=77n to=102.7n
meas tran amp_low min amp from=77n to=102.7n
let drift = (amp_high - amp_start) * 1000
if amp_start - amp_low > amp_high - amp_start
  let drift = (amp_start - amp_low) * 1000
end
echo "drift_mv = $&drift"
.endc
.end
