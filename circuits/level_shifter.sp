* level shifter: one side
.subckt level_shifter amp gate vamp vgb vddoff p1h p1hb vddh vss
* 6 pF against the 165 fF on the gate gives k = 0.97, which takes 18 mV off
* the amplifier's swing at slow_hot, where the second stage has no room left
xcls gate amp cap_cmim w=63.2u l=63.2u                       ; 6 pF, top plate on the quiet gate side
xsa amp p1h vamp vss sg13_hv_nmos w=3u l=0.45u              ; vamp near 0.6 V, vgs above 2.4 V
xsgn gate p1h vgb vss sg13_hv_nmos w=4u l=0.45u
xsgp gate p1hb vgb vddh sg13_hv_pmos w=12u l=0.45u          ; carries the gate plate near 1.5 V at slow_cold
* Only while vdd is absent: holds the follower gate at vgb, so the follower
* never sees the whole of vddh from gate to drain.
xkeep gate vddoff vgb vss sg13_hv_nmos w=0.5u l=0.45u
.ends level_shifter
