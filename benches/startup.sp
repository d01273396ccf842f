SICARD bias start-up

.param force = 0
.csparam vdd_level = {vdd}
.csparam vddh_level = {vddh}

* rails, ramped together
vdd_ramp vdd_source 0 pwl(0 0 10u {vdd})
rdd vdd_source vdd 1
vddh_ramp vddh_source 0 pwl(0 0 10u {vddh})
rddh vddh_source vddh 1

* common mode
vcm_source vcm_level 0 0.6
rcm vcm_level vcm 10
xcvcm vcm 0 cap_cmim w=115.5u l=115.5u

xdut vdd vddh 0 vcm ibias_ota vsink vgb bias

* ota diode
vota vdd ota_supply 0
xota ibias_ota ibias_ota ota_supply vdd sg13_lv_pmos w=4u l=0.5u

* follower sinks
vfollow follow_level 0 0.6
rs1 follow_level d1 10
rs2 follow_level d2 10
rs3 follow_level d3 10
rs4 follow_level d4 10
xs1 d1 vsink 0 0 sg13_hv_nmos w=60u l=1u
xs2 d2 vsink 0 0 sg13_hv_nmos w=60u l=1u
xs3 d3 vsink 0 0 sg13_hv_nmos w=120u l=1u
xs4 d4 vsink 0 0 sg13_hv_nmos w=120u l=1u

* vgb wire and switch junctions
* The level shifters' vgb switches are taken as hv transmission gates of
* 2u NMOS and 4u PMOS, held off with both junctions on vgb.
xcgb vgb 0 cparasitic c=0.2p
xgn1 vgb 0 vgb 0 sg13_hv_nmos w=2u l=0.45u
xgn2 vgb 0 vgb 0 sg13_hv_nmos w=2u l=0.45u
xgp1 vgb vddh vgb vddh sg13_hv_pmos w=4u l=0.45u
xgp2 vgb vddh vgb vddh sg13_hv_pmos w=4u l=0.45u

* live-state forcing
* Only the reference run injects current, into the loop's NMOS diode from 5 to
* 8 us. It is gone 7 us before the end, so the reference is the loop's own
* live state and not a dead state that a failed start-up would settle into.
iforce 0 xdut.ng pwl(0 0 5u 0 5.1u {force} 8u {force} 8.1u 0)

.control
save i(vota) v(vsink) v(vgb) i(vdd_ramp) i(vddh_ramp) v(xdut.start)

* live reference
alterparam force = 4u
reset
tran 10n 15u 0 20n
let last = length(time) - 1
let iref = i(vota)[last]
let vsink_ref = v(vsink)[last]
let vgb_ref = v(vgb)[last]
let power = -(vdd_level * i(vdd_ramp)[last] + vddh_level * i(vddh_ramp)[last])
set reference = ( $&iref $&vsink_ref $&vgb_ref $&power )

* ramp alone
alterparam force = 0
reset
tran 10n 15u 0 20n
let iref = $reference[1]
let vsink_ref = $reference[2]
let vgb_ref = $reference[3]
let power = $reference[4]
let last = length(time) - 1
let start_end = v(xdut.start)[last]

* settling against the reference
* A loop that never starts stays outside the band to the end and reads 5 us.
let off_i = abs(i(vota) - iref) gt 0.02 * abs(iref)
let off_s = abs(v(vsink) - vsink_ref) gt 0.02 * abs(vsink_ref)
let off_g = abs(v(vgb) - vgb_ref) gt 0.02 * abs(vgb_ref)
let off = off_i or off_s or off_g
let delay = (vecmax(time * off) - 10u) * 1e6
if delay lt 0
  let delay = 0
end

* plausibility
* The reference counts as live with ibias_ota at 10 to 40 uA, vsink at 0.7
* to 1.3 V and vgb at 1.2 to 2.1 V. The start-up injector must be off at the
* end of the ramp run (start node below 0.1 V). Otherwise delay_us = 99.
let live = (iref gt 10u) and (iref lt 40u) and (vsink_ref gt 0.7) and (vsink_ref lt 1.3) and (vgb_ref gt 1.2) and (vgb_ref lt 2.1)
if live eq 0
  echo "reference run is not in its live window"
  let delay = 99
end
if start_end gt 0.1
  echo "start-up still injecting"
  let delay = 99
end

let ibias = iref * 1e6
let power_uw = power * 1e6
echo "ibias_ua = $&ibias"
echo "vsink_v = $&vsink_ref"
echo "vgb_v = $&vgb_ref"
echo "power_uw = $&power_uw"
echo "delay_us = $&delay"
.endc

.end
