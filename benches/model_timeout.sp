SICARD model: decoder timeout with every comparator undecided
* No ready input rises, so the decoder's timeout line (late) follows p2
* after the RC delay, and its ready and DAC lines follow that. The line
* drivers carry the MDAC switch gates.

.csparam supply = {vdd}

vdd vdd 0 {vdd}
vzero zero 0 0
vp2 p2_s 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
rp2 p2_s p2 50

xdecoder zero zero zero zero zero zero zero zero zero zero zero zero p2
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 ready vdd 0 decoder

* loads: the ota's release line and two switch gates a line
xwready ready 0 cparasitic c=20f
xwup1 up1 0 cparasitic c=20f
xwdn1 dn1 0 cparasitic c=20f
xwupb1 upb1 0 cparasitic c=30f
xwdnb1 dnb1 0 cparasitic c=30f

.control
set num_threads=1
save p2 xdecoder.late ready dn1
tran 20p 6n 0 50p
let half = supply / 2
let rise_p2 = -1
let rise_late = -1
let rise_ready = -1
let rise_dn = -1
meas tran rise_p2 when v(p2)=$&half rise=1
meas tran rise_late when v(xdecoder.late)=$&half rise=1
meas tran rise_ready when v(ready)=$&half rise=1
meas tran rise_dn when v(dn1)=$&half rise=1
echo "p2 $&rise_p2" > timeout.cfg
echo "late $&rise_late" >> timeout.cfg
echo "ready $&rise_ready" >> timeout.cfg
echo "line $&rise_dn" >> timeout.cfg
.endc
.end
