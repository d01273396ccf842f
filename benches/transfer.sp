SICARD transfer: closed-loop dc transfer of the amplify state
* The capacitors that hold charge in the amplify state get bench resistors
* with a 1 ms time constant, so dc solves the charge balance of a clocked
* cycle and ac above 1 kHz still sees the capacitors. The residue is swept
* over its range by the DAC-side drive, and at both ends the bench prints the
* amplifier swing, the ota's saturation margins and the loop gain.

.include ../circuits/bias.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/mdac.sp

* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcms vcm_s 0 0.6
rcm vcm_s vcm 10
vrefp refp_s 0 0.85
rrefp refp_s refp 10
vrefn refn_s 0 0.35
rrefn refn_s refn 10
vinp inp_s 0 0.6
rinp inp_s inp 25
vinn inn_s 0 0.6
rinn inn_s inn 25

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

* The core's blocks one by one, so that the ota's devices can be probed
* whatever netlist stands in for the core.
xota sumn sump ampp ampn vcm_in vamp ibias p1 p2 ready p1h p2h cmfb cmfb vdd 0 ota
xlsp ampp gatep vamp vgb vddoff p1h p1hb vddh 0 level_shifter
xlsn ampn gaten vamp vgb vddoff p1h p1hb vddh 0 level_shifter
xfpp gatep fbcp outp vsink vddh 0 follower_pair
xfpn gaten fbcn outn vsink vddh 0 follower_pair
xcvgb vgb 0 cap_cmim w=26u l=26u
xwsp sump 0 cparasitic c=15f
xwsn sumn 0 cparasitic c=15f

* next-stage load behind its closed sampling switch
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* loop break as in the loop bench, transparent at dc
vbp fbmp fbcp dc 0 ac 0
vbn fbmn fbcn dc 0 ac 0
ibp 0 fbcp dc 0 ac 0
ibn 0 fbcn dc 0 ac 0

* bench dc paths
* Summing nodes: Cf (two 218 fF half units) to the feedback plate and the
* DAC (six half units) to the drive, so the dc gain from drive to feedback
* plate is exactly -3. The drive sits at dcm, split by vdiff.
rfbp sump fbmp 4G
rfbn sumn fbmn 4G
rdacp sump drivep 1.3333G
rdacn sumn driven 1.3333G
vdcm dcm 0 0.14
vdiff drivep driven 0
rdrivep drivep dcm 1k
rdriven driven dcm 1k
* Level shifters: Cls (6 pF) holding vgb - vamp, and the rest of the gate
* capacitance to vgb, sized from the ac ratio below.
vshp shiftp ampp 0.9
vshn shiftn ampn 0.9
rlsp gatep shiftp 166.7Meg
rlsn gaten shiftn 166.7Meg
rgp gatep vgb 1e15
rgn gaten vgb 1e15
* CMFB: the sense node follows the output common mode through its capacitors
rcmp ampp cmfb 2G
rcmn ampn cmfb 2G

.control
set num_threads=1
set lv_nmos = ( xm3 xm4 xm5 xm6 xmbn xmbp xmet xme1 xme2 xmst xms1 xms2 )
set lv_pmos = ( xmtail xm1 xm2 xm7 xm8 xm9 xm10 xm9c xm10c xm9t xm10t xm11 xm12 xmsm )
set hv_nmos = ( xm13 xm14 )

* held levels: summing common mode at vcm_in, level shift at vgb - vamp
foreach pass 1 2 3
  destroy all
  op
  let level = v(dcm) + (v(vcm_in) - (v(sump) + v(sumn)) / 2) / 0.75
  let shift = v(vgb) - v(vamp)
  alter vdcm = level
  alter vshp = shift
  alter vshn = shift
end

* gate-plate ratio of the differential loop at 1 kHz, then the matching
* resistor from each gate to vgb
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
destroy all
ac lin 1 1k 1k
let kls = mag((v(gatep) - v(gaten)) / (v(ampp) - v(ampn)))
let asf = mag((v(fbcp) - v(fbcn)) / (v(gatep) - v(gaten)))
set kls = "$&kls"
set asf = "$&asf"
let rg = 166.7e6 * kls / (1 - kls)
alter rgp = rg
alter rgn = rg

* residue from -0.5 V to 0.5 V: the drive is -1/3 of it
destroy all
dc vdiff 0.1666667 -0.1666667 -0.0333333
let residue = v(outp) - v(outn)
let error = vecmax(abs(residue + 3 * v(drivep, driven))) * 1000
let cm = vecmax(abs((v(ampp) + v(ampn)) / 2 - v(xota.cmref))) * 1000
let high = vecmax(v(ampp))
let low = vecmin(v(ampp))
let span = vecmax(residue) - vecmin(residue)
set error = "$&error"
set cm = "$&cm"
set amp_high = "$&high"
set amp_low = "$&low"
set span = "$&span"

* both ends: margins of the ota's devices and the loop gain at 1 kHz, where
* the inner follower drives far less than the feedback side's impedance and
* the voltage injection alone gives the return ratio
set margin_min = 1000
set margin_device = none
set margin_end = none
set driver_min = 1000
set load_min = 1000
set gain_min = 1000
foreach drive 0.1666667 -0.1666667
  alter vdiff = $drive
  destroy all
  ac lin 1 1k 1k
  foreach device $lv_nmos
    let margin = @n.xota.{$device}.nsg13_lv_nmos[vsat] * 1000
    if margin < $margin_min
      set margin_min = "$&margin"
      set margin_device = $device
      set margin_end = $drive
    end
  end
  foreach device $lv_pmos
    let margin = @n.xota.{$device}.nsg13_lv_pmos[vsat] * 1000
    if margin < $margin_min
      set margin_min = "$&margin"
      set margin_device = $device
      set margin_end = $drive
    end
  end
  foreach device $hv_nmos
    let margin = @n.xota.{$device}.nsg13_hv_nmos[vsat] * 1000
    if margin < $margin_min
      set margin_min = "$&margin"
      set margin_device = $device
      set margin_end = $drive
    end
  end
  let driver = min(@n.xota.xm11.nsg13_lv_pmos[vsat], @n.xota.xm12.nsg13_lv_pmos[vsat]) * 1000
  let load = min(@n.xota.xm13.nsg13_hv_nmos[vsat], @n.xota.xm14.nsg13_hv_nmos[vsat]) * 1000
  if driver < $driver_min
    set driver_min = "$&driver"
  end
  if load < $load_min
    set load_min = "$&load"
  end
  let gain = db((v(fbcp) - v(fbcn)) / (v(fbmp) - v(fbmn)))
  if gain < $gain_min
    set gain_min = "$&gain"
  end
end

echo "# lowest saturation margin: $margin_device with the drive at $margin_end V"
echo "kls = $kls"
echo "asf = $asf"
echo "residue_span_v = $span"
echo "amp_high_v = $amp_high"
echo "amp_low_v = $amp_low"
echo "headroom_high_mv = $driver_min"
echo "headroom_low_mv = $load_min"
echo "sat_margin_min_mv = $margin_min"
echo "loop_gain_min_db = $gain_min"
echo "cm_offset_mv = $cm"
echo "static_error_mv = $error"
.endc
.end
