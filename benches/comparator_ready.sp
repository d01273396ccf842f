Comparator ready against its own decision, at the +5/8 threshold
* The trip point is found first, then seven cycles step the input around it
* by up to 1 mV. Last, both latch sides are forced together over the whole
* supply in the amplify state. benches/comparator_ready.tcl checks in each
* cycle that the latch holds the side it had when ready rose and that ready
* never rose with both sides high, and that the forced sweep never raises it.

.include ../circuits/comparator.sp
.include ../circuits/subadc.sp

.param vcm_in = 0.6
.param vdiff = 0.3125
.param period = 50n
.param phase = 1
.param rforce = 1e12
.csparam threshold = 0.3125
.csparam span = 0.016
.csparam vdd_level = {vdd}

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp refp_level 0 0.85
rrefp refp_level refp 10
xcrefp refp 0 cap_cmim w=115.5u l=115.5u
vrefn refn_level 0 0.35
rrefn refn_level refn 10
xcrefn refn 0 cap_cmim w=115.5u l=115.5u

* input: the level under search, then a step a cycle (mV, differential)
* 0  +0.05  -0.05  +0.2  -0.2  +1  -1
* The first cycle matches the search, so the search is not disturbed.
vinp inp_search 0 {vcm_in + vdiff/2}
vstepp inp_level inp_search pwl(0 0 50n 0 50.1n 25u 100n 25u 100.1n -25u
+ 150n -25u 150.1n 0.1m 200n 0.1m 200.1n -0.1m 250n -0.1m 250.1n 0.5m 300n 0.5m 300.1n -0.5m)
rinp inp_level inp 25
vinn inn_search 0 {vcm_in - vdiff/2}
vstepn inn_level inn_search pwl(0 0 50n 0 50.1n -25u 100n -25u 100.1n 25u
+ 150n 25u 150.1n -0.1m 200n -0.1m 200.1n 0.1m 250n 0.1m 250.1n -0.5m 300n -0.5m 300.1n 0.5m)
rinn inn_level inn 25

* bootstrapped gates, in + vdd during p1
vgbp gbp_level 0 pulse({(vcm_in + vdiff/2 + vdd)*phase} 0 23.9n 100p 100p 25.9n {period})
rgbp gbp_level gbp 500
vgbn gbn_level 0 pulse({(vcm_in - vdiff/2 + vdd)*phase} 0 23.9n 100p 100p 25.9n {period})
rgbn gbn_level gbn 500

* phases from the p1 state at t = 0, as in the stage; phase = 0 holds p2
vp1 p1_level 0 pulse({vdd*phase} 0 23.9n 100p 100p 25.9n {period})
rp1 p1_level p1 50
vp1e p1e_level 0 pulse({vdd*phase} 0 23.6n 100p 100p 26.2n {period})
rp1e p1e_level p1e 50
vp2 p2_level 0 pulse({vdd*(1-phase)} {vdd} 25n 100p 100p 23.9n {period})
rp2 p2_level p2 50

xdut inp inn gbp gbn refp refn p1 p1e p2 outp outn ready vdd 0 comparator_k5

* decoder inputs and wire
xlp outp 0 cparasitic c=10f
xln outn 0 cparasitic c=5f
xlr ready 0 cparasitic c=10f

* bench force on both latch sides, open (1 Tohm) until the last sweep
vforce force 0 0
rforcep xdut.xcomparator.latp force {rforce}
rforcen xdut.xcomparator.latn force {rforce}

* Tighter tolerances than the project's, because at reltol = 1e-4 the solver
* may move the balanced latch by tens of uV, far more than the search resolves.
.option reltol=1e-6 vntol=1e-9

.control
* Trip point: a binary search, one sampling cycle a step, down to 2 nV.
* The search steps and the sweep share the time step, so the first cycle of
* the sweep repeats the last step exactly and is as undecided as the
* simulator allows.
save outp outn
let low = threshold - span
let high = threshold + span
let step = 0
while step < 24
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 100p 27.5n
  let final_p = v(outp)[length(v(outp)) - 1]
  let final_n = v(outn)[length(v(outn)) - 1]
  if final_p > final_n
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end
let trip = (low + high) / 2
let trip_offset = (trip - threshold) * 1000
echo "trip_offset_mv = $&trip_offset"

* seven cycles around it
alterparam vdiff = $&trip
reset
save outp outn ready xdut.xcomparator.latp xdut.xcomparator.latn
tran 100p 350n
set wr_singlescale
set wr_vecnames
wrdata comparator_ready.dat v(outp) v(outn) v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)
set vdd_now = $&vdd_level
echo "period 50e-9" > comparator_ready.cfg
echo "cycles 7" >> comparator_ready.cfg
echo "p2_rise 25e-9" >> comparator_ready.cfg
echo "p2_fall 49e-9" >> comparator_ready.cfg
echo "vdd $vdd_now" >> comparator_ready.cfg

* both sides forced together, amplify state
alterparam phase = 0
alterparam rforce = 1
reset
dc vforce 0 $vdd_now 0.01
wrdata comparator_common.dat v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)
.endc

.end
