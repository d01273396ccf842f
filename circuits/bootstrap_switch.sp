* bootstrapped gate driver for the sampling switches

.subckt bootstrap_switch in gate p1 vdd vss

* p1 complement
xinvp p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives xground and xoff gates only
xinvn p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* boost capacitor
xboost top bottom cap_cmim w=31u l=31u $ 1.44 pF, gate load about 0.2 pF: boost 0.86 to 0.9 vdd

* precharge while p1 is low
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u $ tops up the charge lost each cycle
xground bottom p1b vss vss sg13_lv_nmos w=1u l=0.13u $ bottom from in to 0 well within p2

* boost while p1 is high
xpass gate control top top sg13_lv_pmos w=3u l=0.13u $ gate up within 0.5 ns at typical
xinput bottom gate in vss sg13_lv_nmos w=2u l=0.13u $ carries the boost charge from in
xstart control p1 bottom vss sg13_lv_nmos w=0.5u l=0.13u $ only turns xpass on
xhold control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u $ keeps xpass on when in is near vdd
xrelease control p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ turns xpass off

* Lift the gate to vdd - Vt straight from vdd, and drive the bottom plate
* from in before xinput conducts. Without them the bottom plate floats at
* p1 rise and is pulled 0.5 V below vss while the boost capacitor feeds the
* gate, and the top plate runs 1.6 V ahead of the gate at fast_hot.
xfollow bottom p1 in vss sg13_lv_nmos w=2u l=0.13u $ no dip below vss at any corner
xlift vdd p1 middle vss sg13_lv_nmos w=8u l=0.13u $ gate up with p1: top at most 1.4 V above it at fast_hot

* cascode for the lift and the discharge
* xlift and xoff never see the boosted gate, and middle stays at vdd - Vt
* while the gate is boosted.
xprotect gate vdd middle vss sg13_lv_nmos w=6u l=0.13u $ twice xoff, so middle stays up while the gate falls
xoff middle p1b vss vss sg13_lv_nmos w=3u l=0.13u $ gate below 0.3 V 0.55 ns after p1 falls at slow_cold

* gate net wire
xwire gate vss cparasitic c=30f

.ends bootstrap_switch
