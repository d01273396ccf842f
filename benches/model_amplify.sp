SICARD model: amplify state held at dc, for loop gain, noise, replica lag and the closed-loop transfer
* The amplify state of the transfer bench, on the core that the model bench
* is given. Bench resistors give the charge-holding nodes a dc path, and two
* behavioural sources keep them at the levels of a clocked cycle: the summing
* common mode at vcm_in and the level shift at vgb - vamp. Both move only
* common mode, so the differential loop does not see them. Every bench path
* is noiseless.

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
vinp inp_s 0 dc 0.6 ac 0.5
rinp inp_s inp 25 noisy=0
vinn inn_s 0 dc 0.6 ac -0.5
rinn inn_s inn 25 noisy=0

* amplify state, D = 0
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vrdy ready 0 {vdd}
vp1h p1h 0 0
vp1hb p1hb 0 {vddh}
vp2h p2h 0 {vddh}
vup up 0 {vdd}
vupb upb 0 0
voff off 0 0
von on 0 {vdd}

xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd 0 bootstrap_switch
xbsn inn gbn p1 vdd 0 bootstrap_switch
xmdac inp inn sump sumn fbmp fbmn refp refn vcm_in gbp gbn up up up off off off upb upb upb on on on
+ off off off up up up on on on upb upb upb p1 p1e p2h vdd 0 mdac
xdut sump sumn fbcp fbcn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cmfb cmfb
+ vdd vddh 0 core

* next-stage load behind its closed sampling switch
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* loop break, transparent at dc
vbp fbmp fbcp dc 0 ac 0
vbn fbmn fbcn dc 0 ac 0

* bench dc paths
* Cf to the feedback plate and the DAC to the drive, so the dc gain from the
* drive to the feedback plate is exactly -3. The drive's common mode puts
* the summing nodes at vcm_in.
rfbp sump fbmp 4G noisy=0
rfbn sumn fbmn 4G noisy=0
rdacp sump drivep 1.3333G noisy=0
rdacn sumn driven 1.3333G noisy=0
bdcm dcm 0 v = (v(vcm_in) - 0.25 * (v(fbmp) + v(fbmn)) / 2) / 0.75
vdiff drivep driven 0
rdrivep drivep dcm 1k noisy=0
rdriven driven dcm 1k noisy=0
* level shifters hold vgb - vamp, as after p1
bshp shiftp 0 v = v(xdut.ampp) + v(vgb) - v(xdut.vamp)
bshn shiftn 0 v = v(xdut.ampn) + v(vgb) - v(xdut.vamp)
rlsp xdut.gatep shiftp 166.7Meg noisy=0
rlsn xdut.gaten shiftn 166.7Meg noisy=0
* CMFB sense node follows the output common mode
rcmp xdut.ampp cmfb 2G noisy=0
rcmn xdut.ampn cmfb 2G noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Differential injection at the break: loop gain at 1 kHz, Cf over the
* summing-node total from 100 kHz to 1 MHz, replica against inner follower
* up to 100 MHz.
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
ac dec 10 1k 100meg
wrdata amplify_ac.dat v(fbcp) v(fbcn) v(fbmp) v(fbmn) v(outp) v(outn) v(sump) v(sumn)
let sum_cm = real((v(sump) + v(sumn)) / 2 - v(vcm_in))
let shift = real(v(xdut.gatep) - v(xdut.ampp) - v(vgb) + v(xdut.vamp))
let held_sum = sum_cm[0]
let held_shift = shift[0]
echo "# held summing common mode against vcm_in: $&held_sum V; level shift error $&held_shift V"
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0

* noise at the replica outputs, amplify state
noise v(outp, outn) vinp dec 20 10k 10g
let amplify_out = onoise_total
echo "amplify_out $&amplify_out" > amplify_noise.cfg

* residue from -0.6 V to 0.6 V in 10 mV steps: the drive is -1/3 of it
dc vdiff 0.2 -0.2 -0.00333333
wrdata amplify_dc.dat v(fbcp) v(fbcn) v(outp) v(outn) v(drivep) v(driven)
.endc
.end
