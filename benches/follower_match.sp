Inner against replica follower: offset and slope, both sides
* Both sides of the follower pair share one gate, swept so that the inner
* outputs run past 0.35 to 0.85 V, and their sinks share a bench diode at the
* bias block's density. benches/follower_match.tcl fits replica less inner.

.include ../circuits/follower_pair.sp

vhigh vddh 0 {vddh}

* sink gate: one 25 uA finger, as the bias block's diode
isink vddh vsink 25u
xdiode vsink vsink 0 0 sg13_hv_nmos w=10u l=2u

vgate gate 0 1.9
xpositive gate fbp outp vsink vddh 0 follower_pair
xnegative gate fbn outn vsink vddh 0 follower_pair

.control
save fbp outp fbn outn
dc vgate 1.0 2.1 0.01
set wr_singlescale
set wr_vecnames
wrdata follower_match.dat v(fbp) v(outp) v(fbn) v(outn)
.endc

.end
