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

xdut vdd vddh 0 vcm ibias_ota vsink vgb vddoff bias

* ota diode
vota vdd ota_supply 0
xota ibias_ota ibias_ota ota_supply vdd sg13_lv_pmos w=4u l=0.5u

* follower sinks
vfollow follow_level 0 0.6
rs1 follow_level d1 10
rs2 follow_level d2 10
rs3 follow_level d3 10
rs4 follow_level d4 10
xs1 d1 vsink 0 0 sg13_hv_nmos w=120u l=2u
xs2 d2 vsink 0 0 sg13_hv_nmos w=120u l=2u
xs3 d3 vsink 0 0 sg13_hv_nmos w=240u l=2u
xs4 d4 vsink 0 0 sg13_hv_nmos w=240u l=2u

* vgb: the core's 1 pF decoupling, wire, and the level shifters' off
* transmission gates (4u NMOS, 12u PMOS) with both junctions on vgb
xcgd vgb 0 cap_cmim w=26u l=26u
xcgb vgb 0 cparasitic c=0.2p
xgn1 vgb 0 vgb 0 sg13_hv_nmos w=4u l=0.45u
xgn2 vgb 0 vgb 0 sg13_hv_nmos w=4u l=0.45u
xgp1 vgb vddh vgb vddh sg13_hv_pmos w=12u l=0.45u
xgp2 vgb vddh vgb vddh sg13_hv_pmos w=12u l=0.45u

* live-state forcing
* Only the reference run injects current, into the loop's NMOS diode from 5 to
* 8 us. It is gone 7 us before the end, so the reference is the loop's own
* live state and not a dead state that a failed start-up would settle into.
iforce 0 xdut.ng pwl(0 0 5u 0 5.1u {force} 8u {force} 8.1u 0)

.control
save i(vota) v(vsink) v(vgb) i(vdd_ramp) i(vddh_ramp) v(xdut.start)
set wr_singlescale
set wr_vecnames

* live reference
alterparam force = 4u
reset
tran 10n 15u 0 20n
let ibias = i(vota)
let power = -(vdd_level * i(vdd_ramp) + vddh_level * i(vddh_ramp))
wrdata startup_reference.dat ibias v(vsink) v(vgb) power v(xdut.start)

* ramp alone
alterparam force = 0
reset
tran 10n 15u 0 20n
let ibias = i(vota)
let power = -(vdd_level * i(vdd_ramp) + vddh_level * i(vddh_ramp))
wrdata startup_ramp.dat ibias v(vsink) v(vgb) power v(xdut.start)
echo "ramp_end 10e-6" > startup.cfg
.endc

.end
