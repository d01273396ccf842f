MDAC capacitor ratios: every half unit and the feedback capacitor
* Each capacitor is measured alone, by ac current into its top plate, with
* the summing nodes held by bench sources and the bottom plate reached
* through its own switch: half unit j through its refp switch, Cf through
* the feedback switch. benches/mdac_match.tcl turns them into ratios.

.include ../circuits/mdac.sp

.csparam vdd_level = {vdd}
.csparam vddh_level = {vddh}

vsupply vdd 0 {vdd}
vhigh vddh 0 {vddh}

* summing nodes held at the vcm_in level, the current read through them
vsump sump 0 dc 0.25 ac 0
vsumn sumn 0 dc 0.25 ac 0
vvcm vcm_in 0 0.25

* the bottom plates' sources: refp carries the ac drive for the half units,
* fb for Cf; refn, the input and the sampling gates stay quiet
vrefp refp 0 dc 0.85 ac 1
vrefn refn 0 0.35
vfb fb 0 dc 0.6 ac 0
vin in 0 0.6
vgate gate 0 0

* every switch open unless its line is changed below
vup1 up1 0 0
vup2 up2 0 0
vup3 up3 0 0
vup4 up4 0 0
vup5 up5 0 0
vup6 up6 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 0
vdn5 dn5 0 0
vdn6 dn6 0 0
vupb1 upb1 0 {vdd}
vupb2 upb2 0 {vdd}
vupb3 upb3 0 {vdd}
vupb4 upb4 0 {vdd}
vupb5 upb5 0 {vdd}
vupb6 upb6 0 {vdd}
vdnb1 dnb1 0 {vdd}
vdnb2 dnb2 0 {vdd}
vdnb3 dnb3 0 {vdd}
vdnb4 dnb4 0 {vdd}
vdnb5 dnb5 0 {vdd}
vdnb6 dnb6 0 {vdd}
vp1 p1 0 0
vp1e p1e 0 0
vp2h p2h 0 0

xdut in in sump sumn fb fb refp refn vcm_in gate gate
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 p1 p1e p2h vdd 0 mdac

.control
save i(vsump) i(vsumn)
set vdd_now = $&vdd_level
set vddh_now = $&vddh_level
echo "* capacitor, positive side, negative side (F)" > mdac_match.dat

* half unit j on both sides: the positive refp switch on upb j, the negative
* one on dnb j, both to refp
foreach unit 1 2 3 4 5 6
  alter vupb$unit dc = 0
  alter vdnb$unit dc = 0
  ac lin 1 1meg 1meg
  let cp = imag(i(vsump)) / (2 * pi * 1e6)
  let cn = imag(i(vsumn)) / (2 * pi * 1e6)
  echo "unit$unit $&cp $&cn" >> mdac_match.dat
  alter vupb$unit dc = $vdd_now
  alter vdnb$unit dc = $vdd_now
  destroy
end

* Cf through the feedback switch
alter vrefp ac = 0
alter vfb ac = 1
alter vp2h dc = $vddh_now
ac lin 1 1meg 1meg
let cp = imag(i(vsump)) / (2 * pi * 1e6)
let cn = imag(i(vsumn)) / (2 * pi * 1e6)
echo "feedback $&cp $&cn" >> mdac_match.dat
.endc

.end
