Comparator offset at its threshold, +k/8 of Vref
* k = 5 unless a row sets it; k = 1 and 3 are the other two classes.

.include ../circuits/comparator.sp
.include ../circuits/subadc.sp

.param k = 5
.param vcm_in = 0.6
.param vdiff = {k/16}
.csparam threshold = {k/16}
.csparam span = 0.128
.csparam vcm = {vcm_in}
.csparam supply = {vdd}

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp refp_level 0 0.85
rrefp refp_level refp 10
xcrefp refp 0 cap_cmim w=115.5u l=115.5u
vrefn refn_level 0 0.35
rrefn refn_level refn 10
xcrefn refn 0 cap_cmim w=115.5u l=115.5u

* input, 25 ohm a side
vinp inp_level 0 {vcm_in + vdiff/2}
rinp inp_level inp 25
vinn inn_level 0 {vcm_in - vdiff/2}
rinn inn_level inn 25

* bootstrapped gates, in + vdd during p1
vgbp gbp_level 0 pulse({vcm_in + vdiff/2 + vdd} 0 4n 100p 100p 25.9n 50n)
rgbp gbp_level gbp 500
vgbn gbn_level 0 pulse({vcm_in - vdiff/2 + vdd} 0 4n 100p 100p 25.9n 50n)
rgbn gbn_level gbn 500

* clocks
* Each search step starts from the p1 operating point, where the input
* network is already charged, so p1 lasts 4 ns instead of 24. The trip points
* of 18 typical samples agree with the 24 ns p1 to one search step (0.5 mV).
vp1 p1_level 0 pulse({vdd} 0 4n 100p 100p 25.9n 50n)
rp1 p1_level p1 50
vp1e p1e_level 0 pulse({vdd} 0 3.7n 100p 100p 26.2n 50n)
rp1e p1e_level p1e 50
vp2 p2_level 0 pulse(0 {vdd} 5n 100p 100p 23.9n 50n)
rp2 p2_level p2 50

* A .if in the deck itself is kept; only the cell netlist loses its conditions.
.if (k == 1)
xdut inp inn gbp gbn refp refn p1 p1e p2 outp outn ready vdd 0 comparator_k1
.elseif (k == 3)
xdut inp inn gbp gbn refp refn p1 p1e p2 outp outn ready vdd 0 comparator_k3
.else
xdut inp inn gbp gbn refp refn p1 p1e p2 outp outn ready vdd 0 comparator_k5
.endif

* decoder inputs and wire
xlp outp 0 cparasitic c=5f
xln outn 0 cparasitic c=5f
xlr ready 0 cparasitic c=5f

.control
* Binary search on the differential input, one sampling cycle a step, to
* 0.5 mV. The sources are altered in place rather than re-parsed by reset,
* which halves the run time and keeps the same mismatch draw.
save outp outn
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
  alter @vgbp[pulse] = [ $&boost_plus 0 4n 100p 100p 25.9n 50n ]
  alter @vgbn[pulse] = [ $&boost_minus 0 4n 100p 100p 25.9n 50n ]
  tran 0.5n 7.5n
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
let offset = ((low + high) / 2 - threshold) * 1000
echo "threshold_v = $&threshold"
echo "offset_mv = $&offset"
.endc

.end
