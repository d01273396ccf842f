SICARD switch on-resistance

* Budgets, worst case over the levels each switch passes:
* ron_sample_ohm 800. p1 leaves about 22 ns once the boosted gate is up, and
*   a 1 V differential step needs 10.6 tau to settle to 25 uV, so the input
*   path may have tau = 2 ns. The switch takes a twentieth of it, 0.1 ns
*   with its 125 fF half unit.
* ron_refp_ohm and ron_refn_ohm 1000. With the 125 fF half unit tau is
*   0.125 ns, a twentieth of the 2.5 ns loop time constant, so the DAC step
*   stretches residue settling by about 5 percent.
* ron_reset_ohm 1000. The side's 1.74 pF through it gives 1.7 ns, so the
*   summing node settles many times over within p1.
* ron_feedback_ohm 300 at slow_cold. With Cf (436 fF) the pole is at
*   1.2 GHz, eight times the fastest loop crossover (147 MHz at fast_hot).
*   The hv switch is worse hot, but the crossover is lower there.
* ron_shift_amp_ohm and ron_shift_gate_ohm 1500. The 6 pF level-shift
*   capacitor is reset through both in p1 with tau under 18 ns. In steady
*   state the reset corrects only the few mV that a cycle leaves, and the
*   stage bench shows no memory from cycle to cycle.
* ron_fold_short_ohm and ron_top_short_ohm 2000. Each equalizes a pair of
*   nodes of about 0.3 pF within 1 ns of the hold.
* ron_miller_short_ohm 3000. With the outputs held together the Miller
*   nodes carry about 1 pF, so tau stays under 3 ns in p1.
* ron_comparator_input_ohm 2000. Eight 6.3 fF units track through it with
*   tau near 0.1 ns, as the mdac half units do through theirs.
* ron_comparator_reference_ohm 20000. Up to five units (32 fF) recharge from
*   vss to refp with tau of 0.65 ns, thirty of them inside p1.
* ron_comparator_bottom_ohm 1500. The eight input units (50 fF) reach vss
*   with tau of 75 ps, three of them within 0.25 ns of p2, well before the
*   preamp has integrated its input.
* ron_cmfb_ohm 20000. The sense node is reset through it and 62 k in
*   series, about 30 ns. It corrects only the few mV between cmref and vamp
*   each cycle.

.include ../circuits/bootstrap_switch.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/comparator.sp
.include ../circuits/subadc.sp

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

* level shifter: amplifier plate to vamp, gate plate to vgb
vamp_source vamp 0 0.6
vgb_source vgb 0 1.6
vp1h p1h 0 {vddh}
vp1hb p1hb 0 0
xshift shift_amp shift_gate vamp vgb 0 p1h p1hb vddh 0 level_shifter
ishift_amp shift_amp 0 20u
ishift_gate shift_gate 0 20u

* ota hold and cmfb switches, each in its conducting state
vfold_source fold 0 0.25
xfold fold fold_out vdd 0 ota_fold_short
ifold fold_out 0 20u
vtop_source top 0 0.9
xtop top top_out 0 vdd ota_top_short
itop top_out 0 20u
vmiller_source miller 0 0.55
xmiller miller miller_out p1h 0 ota_miller_short
imiller miller_out 0 20u
vcmfb_source cmfb 0 0.6
xcmfb cmfb cmfb_out p1h 0 ota_cmfb_switch
icmfb cmfb_out 0 20u

* comparator input network, probed on its own nodes: p1 state, then p2
.param compare=0
vcin cin 0 0.6
vcinn cinn 0 0.6
bcgate cgate 0 v = (v(cin) + {vdd}) * (1 - {compare})
vcrefa crefa 0 0.85
vcrefb crefb 0 0.35
vcp1 cp1 0 {vdd*(1-compare)}
vcp2 cp2 0 {vdd*compare}
xcomp cin cinn cgate cgate crefa crefb cp1 cp1 cp2 cout coutn cready vdd 0 comparator_k5
icin xcomp.xcomparator.botp 0 {5u*(1-2*compare)}
icref xcomp.refbotp 0 {5u*(1-compare)}

.control
save v(cin) v(xcomp.xcomparator.botp) v(crefb) v(xcomp.refbotp)
save v(vamp) v(shift_amp) v(vgb) v(shift_gate) v(fold) v(fold_out) v(top) v(top_out) v(miller) v(miller_out) v(cmfb) v(cmfb_out)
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

* level shifter switches
dc vamp_source 0.2 0.95 0.025
let ron = (v(vamp) - v(shift_amp)) / 20u
let ron_shift_amp = vecmax(ron)
if (length(ron) eq 31) and (vecmin(ron) gt 0) and (ron_shift_amp lt 1e6)
  echo "ron_shift_amp_ohm = $&ron_shift_amp"
else
  echo "error: level-shifter amplifier switch sweep incomplete or not conducting"
end
dc vgb_source 1.3 2.1 0.025
let ron = (v(vgb) - v(shift_gate)) / 20u
let ron_shift_gate = vecmax(ron)
if (length(ron) eq 33) and (vecmin(ron) gt 0) and (ron_shift_gate lt 1e6)
  echo "ron_shift_gate_ohm = $&ron_shift_gate"
else
  echo "error: level-shifter gate switch sweep incomplete or not conducting"
end

* ota switches over the levels of their nodes
dc vfold_source 0.15 0.35 0.01
let ron = (v(fold) - v(fold_out)) / 20u
let ron_fold = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_fold lt 1e6)
  echo "ron_fold_short_ohm = $&ron_fold"
else
  echo "error: folding-node short sweep incomplete or not conducting"
end
dc vtop_source 0.75 1.0 0.0125
let ron = (v(top) - v(top_out)) / 20u
let ron_top = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_top lt 1e6)
  echo "ron_top_short_ohm = $&ron_top"
else
  echo "error: top-node short sweep incomplete or not conducting"
end
dc vmiller_source 0.4 0.75 0.0175
let ron = (v(miller) - v(miller_out)) / 20u
let ron_miller = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_miller lt 1e6)
  echo "ron_miller_short_ohm = $&ron_miller"
else
  echo "error: Miller-node short sweep incomplete or not conducting"
end
dc vcmfb_source 0.2 1.0 0.04
let ron = (v(cmfb) - v(cmfb_out)) / 20u
let ron_cmfb = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_cmfb lt 1e6)
  echo "ron_cmfb_ohm = $&ron_cmfb"
else
  echo "error: cmfb switch sweep incomplete or not conducting"
end

* comparator input and reference switches in p1
dc vcin 0.35 0.85 0.025
let ron = (v(cin) - v(xcomp.xcomparator.botp)) / 5u
let ron_cin = vecmax(ron)
if (length(ron) eq 21) and (vecmin(ron) gt 0) and (ron_cin lt 1e6)
  echo "ron_comparator_input_ohm = $&ron_cin"
else
  echo "error: comparator input switch sweep incomplete or not conducting"
end
dc vcrefb 0.35 0.85 0.5
let ron = (v(crefb) - v(xcomp.refbotp)) / 5u
let ron_cref = vecmax(ron)
if (length(ron) eq 2) and (vecmin(ron) gt 0) and (ron_cref lt 1e6)
  echo "ron_comparator_reference_ohm = $&ron_cref"
else
  echo "error: comparator reference switch not conducting at refp or refn"
end

* comparator bottom plates to vss in p2, 5 uA pushed in
alterparam compare=1
reset
op
let ron_cbot = v(xcomp.xcomparator.botp) / 5u
if (ron_cbot gt 0) and (ron_cbot lt 1e6)
  echo "ron_comparator_bottom_ohm = $&ron_cbot"
else
  echo "error: comparator bottom switch not conducting"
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
