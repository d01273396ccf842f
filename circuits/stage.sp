* SICARD front stage
.subckt stage inp inn refp refn vcm p1 p1e p2 p1h p1hb p2h p2hb outp outn t1 t2 t3 t4 t5 t6 vdd vddh vss
xbias vdd vddh vss vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd vss bootstrap_switch
xbsn inn gbn p1 vdd vss bootstrap_switch
xsub inp inn gbp gbn refp refn p1 p1e p2 t1 t2 t3 t4 t5 t6
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 ready vdd vss subadc
xmdac inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 p1 p1e p2h vdd vss mdac
xcore sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cmfb cmfb
+ vdd vddh vss core
.ends stage
