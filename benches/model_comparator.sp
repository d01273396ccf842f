SICARD model: comparator trip point and decision time, one threshold class and sign
* The comparator bench's search, with the references swapped for the
* negative thresholds as in the sub-ADC. Each step of the binary search is
* one sampling cycle, and its ready edge is kept with its input, so the same
* run gives the decision time against the overdrive.

.include ../circuits/subadc.sp

.param k = 5
.param sign = 1
.param vcm_in = 0.6
.param vdiff = {sign*k/16}
.csparam threshold = {sign*k/16}
.csparam span = 0.128
.csparam vcm = {vcm_in}
.csparam supply = {vdd}

* supply and references, swapped below zero
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefa refa_level 0 {0.6 + sign*0.25}
rrefa refa_level refa 10
xcrefa refa 0 cap_cmim w=115.5u l=115.5u
vrefb refb_level 0 {0.6 - sign*0.25}
rrefb refb_level refb 10
xcrefb refb 0 cap_cmim w=115.5u l=115.5u

* input, 25 ohm a side
vinp inp_level 0 {vcm_in + vdiff/2}
rinp inp_level inp 25
vinn inn_level 0 {vcm_in - vdiff/2}
rinn inn_level inn 25

* bootstrapped gates, in + vdd during p1
vgbp gbp_level 0 pulse({vcm_in + vdiff/2 + vdd} 0 24n 100p 100p 25.9n 50n)
rgbp gbp_level gbp 500
vgbn gbn_level 0 pulse({vcm_in - vdiff/2 + vdd} 0 24n 100p 100p 25.9n 50n)
rgbn gbn_level gbn 500

* clocks
vp1 p1_level 0 pulse({vdd} 0 24n 100p 100p 25.9n 50n)
rp1 p1_level p1 50
vp1e p1e_level 0 pulse({vdd} 0 23.7n 100p 100p 26.2n 50n)
rp1e p1e_level p1e 50
vp2 p2_level 0 pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
rp2 p2_level p2 50

.if (k == 1)
xdut inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd 0 comparator_k1
.elseif (k == 3)
xdut inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd 0 comparator_k3
.else
xdut inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd 0 comparator_k5
.endif

* decoder inputs and wire
xlp outp 0 cparasitic c=5f
xln outn 0 cparasitic c=5f
xlr ready 0 cparasitic c=5f

.control
* Binary search on the differential input to 0.5 mV. A step whose ready
* never rises keeps tready at -1.
save outp outn ready
let half = supply / 2
let low = threshold - span
let high = threshold + span
let step = 0
while step < 9
  let middle = (low + high) / 2
  let plus = vcm + middle / 2
  let minus = vcm - middle / 2
  let boost_plus = plus + supply
  let boost_minus = minus + supply
  alter vinp = $&plus
  alter vinn = $&minus
  alter @vgbp[pulse] = [ $&boost_plus 0 24n 100p 100p 25.9n 50n ]
  alter @vgbn[pulse] = [ $&boost_minus 0 24n 100p 100p 25.9n 50n ]
  tran 0.5n 27.5n
  let tready = -1
  meas tran tready when v(ready)=$&half rise=1 from=25n
  let final_p = v(outp)[length(v(outp)) - 1]
  let final_n = v(outn)[length(v(outn)) - 1]
  let final_ready = v(ready)[length(v(ready)) - 1]
  echo "$&middle $&final_p $&final_n $&final_ready $&tready" >> comparator.dat
  if final_p > final_n
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end
echo "threshold $&threshold" > comparator.cfg
echo "span $&span" >> comparator.cfg
echo "supply $&supply" >> comparator.cfg
echo "p2 25.05e-9" >> comparator.cfg
.endc

.end
