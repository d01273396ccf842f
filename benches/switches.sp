SICARD switch on-resistance

* Budgets, worst case over the levels each switch passes:
* ron_sample_ohm 800. p1 leaves about 22 ns once the boosted gate is up, and
*   a 1 V differential step needs 10.6 tau to settle to 25 uV, so the input
*   path may have tau = 2 ns. The switch takes a twentieth of it, 0.1 ns
*   with its 125 fF half unit.
* ron_refp_ohm and ron_refn_ohm 1000. With the 125 fF half unit tau is
*   0.125 ns, a twentieth of the 2.5 ns loop time constant, so the DAC step
*   stretches residue settling by about 5 percent.
* ron_reset_ohm 1000. The side's 1 pF through it gives 1 ns, half of the
*   2 ns that p1 allows. The other half is for the sampling switches and
*   the source of vcm_in.
* ron_feedback_ohm 300 at slow_cold. With Cf (250 fF) the pole is at
*   2.1 GHz, 15 times the fastest loop crossover (130 MHz). The hv switch
*   is worse hot, but the crossover is lower there.

.include ../circuits/bootstrap_switch.sp

vsupply vdd 0 {vdd}
vsupplyh vddh 0 {vddh}

* sample switch
* The boost capacitor has no DC state, so this one is a transient: the
* input ramps slowly over its range while p1 is high.
vin_source in_level 0 pwl(0 0.35 8n 0.35 26n 0.85 30n 0.85)
rin in_level in 25
vp1 p1_level 0 pulse(0 {vdd} 5n 100p 100p 23.9n 50n)
rp1 p1_level p1 50
xboot in gate p1 vdd 0 bootstrap_switch
xsample sample in gate 0 mdac_sample_switch
isample sample 0 20u

* the mdac's own switches load the positive gate; the probe stands in
* for one of the six comparator input switches
xdut in in_negative sum_positive sum_negative follower follower refp refn vcm_in gate vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd p1 vdd 0 vdd 0 mdac
xcomparators gate 0 cparasitic c=50f
vin_negative in_negative 0 0.35
vfollower follower 0 0.6

* refp switch
vrefp refp_level 0 0.85
rrefp refp_level refp 10
xrefp refp_plate refp 0 vdd mdac_refp_switch
irefp refp_plate 0 20u

* refn switch
vrefn refn_level 0 0.35
rrefn refn_level refn 10
xrefn refn_plate refn vdd 0 mdac_refn_switch
irefn refn_plate 0 20u

* reset switch
vcm_source vcm_level 0 0.25
rcm vcm_level vcm_in 10
xreset reset_sum vcm_in vdd 0 mdac_reset_switch
ireset reset_sum 0 20u

* feedback switch
vfb_source fb 0 0.6
xfeedback feedback_plate fb vddh 0 mdac_feedback_switch
ifeedback feedback_plate 0 20u

.control
save v(in) v(sample) v(gate) v(refp) v(refp_plate) v(refn) v(refn_plate) v(vcm_in) v(reset_sum) v(fb) v(feedback_plate)

* reference switches
dc vrefp 0.85 0.85 0.1
let ron_refp = vecmax((v(refp) - v(refp_plate)) / 20u)
let ron_refn = vecmax((v(refn) - v(refn_plate)) / 20u)
if (ron_refp gt 0) and (ron_refp lt 1e6)
  echo "ron_refp_ohm = $&ron_refp"
else
  echo "error: refp switch did not conduct"
end
if (ron_refn gt 0) and (ron_refn lt 1e6)
  echo "ron_refn_ohm = $&ron_refn"
else
  echo "error: refn switch did not conduct"
end

* reset switch
dc vcm_source 0.15 0.35 0.01
let ron = (v(vcm_in) - v(reset_sum)) / 20u
let ron_reset = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_reset lt 1e6)
  echo "ron_reset_ohm = $&ron_reset"
else
  echo "error: reset switch sweep incomplete or not conducting"
end

* feedback switch
dc vfb_source 0.3 0.9 0.02
let ron = (v(fb) - v(feedback_plate)) / 20u
let ron_feedback = vecmax(ron)
if (length(ron) eq 31) and (vecmin(ron) gt 0) and (ron_feedback lt 1e6)
  echo "ron_feedback_ohm = $&ron_feedback"
else
  echo "error: feedback switch sweep incomplete or not conducting"
end

* sample switch
tran 20p 30n
let window = (time ge 7n) and (time le 28n)
let points = mean(window) * length(window)
let ron = window * (v(in) - v(sample)) / 20u
let ron_sample = vecmax(ron)
let boost = v(gate) - v(in) + 10 * (1 - window)
let boost_least = vecmin(boost)
let lowest = vecmin(v(in) + 10 * (1 - window))
let highest = vecmax(v(in) * window)
if (points gt 100) and (boost_least gt 0.5) and (lowest lt 0.36) and (highest gt 0.84) and (ron_sample lt 1e6)
  echo "ron_sample_ohm = $&ron_sample"
else
  echo "error: bootstrapped gate not up, or input ramp not covered"
end
.endc

.end
