SICARD openloop: the core alone, summing nodes to inner follower outputs in the amplify state
* Bias from bench sources sized as the bias block's outputs, the replica
* outputs into the next stage's 3 pF behind its hv switch, the inner
* followers into Cf behind the feedback switch.

.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/core.sp

* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcm vcm 0 0.6
vrefp refp 0 0.85
vrefn refn 0 0.35

* bias as the bias block delivers it: 20 uA out of ibias, the sink and
* follower-gate diodes at their densities, vddoff low with vdd up
iota ibias 0 20u
isink vddh vsink 25u
xdsink vsink vsink 0 0 sg13_hv_nmos w=5u l=1u
igb vddh vgb 37.5u
xdgb vgb vgb vcm 0 sg13_hv_nmos w=5u l=0.45u
vvddoff vddoff 0 0

* amplify state held: p2, ready and p2h high, p1 and p1h low
vp1 p1_s 0 0
rp1 p1_s p1 50
vp2 p2_s 0 {vdd}
rp2 p2_s p2 50
vrdy rdy_s 0 {vdd}
rrdy rdy_s ready 50
vp1h p1h_s 0 0
rp1h p1h_s p1h 50
vp1hb p1hb_s 0 {vddh}
rp1hb p1hb_s p1hb 50
vp2h p2h_s 0 {vddh}
rp2h p2h_s p2h 50

* differential drive on the summing nodes, about vcm_in where p1 leaves them
vsp sump vcm_in dc 0 ac 0.5
vsn sumn vcm_in dc 0 ac -0.5

xdut sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cms cmg vdd vddh 0 core

* CMFB line closed as in the stage
vcmfb cmg cms 0

* inner followers into Cf (two half units) behind the feedback switch
xfbp fbp p2h cfp 0 sg13_hv_nmos w=11u l=0.45u ng=2
xcfp1 sump cfp cap_cmim w=9.075u l=9.075u
xcfp2 sump cfp cap_cmim w=9.075u l=9.075u
xfbn fbn p2h cfn 0 sg13_hv_nmos w=11u l=0.45u ng=2
xcfn1 sumn cfn cap_cmim w=9.075u l=9.075u
xcfn2 sumn cfn cap_cmim w=9.075u l=9.075u

* replica outputs into the next stage: 3 pF behind an hv switch, reset switch off
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* bench dc paths for the nodes that only capacitors hold in p2: the
* follower gates at vgb, where p1 leaves them, and the CMFB sense node
rhgp xdut.gatep vgb 1G
rhgn xdut.gaten vgb 1G
rhcp xdut.ampp cms 2G
rhcn xdut.ampn cms 2G

.control
set num_threads=1
save v(fbp) v(fbn) v(outp) v(outn) v(xdut.gatep) v(xdut.gaten)
op
let fb_cm = (v(fbp) + v(fbn)) / 2
let fb_diff_mv = (v(fbp) - v(fbn)) * 1000
echo "fb_cm_v = $&fb_cm"
echo "fb_offset_mv = $&fb_diff_mv"

* sump is the inverting input for fbp, so fbn - fbp rises with the drive
ac dec 40 1k 3g
let gain = db(v(fbn) - v(fbp))
let phase = 180 / pi * cph(v(fbn) - v(fbp))
meas ac gain_db find gain at=1k
meas ac ugf_hz when gain=0 fall=1
meas ac phase_ugf_deg find phase when gain=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let margin_deg = 180 + phase_ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_unity_deg = $&margin_deg"
.endc
.end
