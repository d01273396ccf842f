Amplifier input offset, dc, in the amplify state
* The ota alone, released (p2 and ready high, p1 low), biased as the bias
* block biases it. The input is swept about the ota's own vcm_in, coarse and
* then fine, to the point where the outputs are equal.

.include ../circuits/ota.sp

vsupply vdd 0 {vdd}
vhigh vddh 0 {vddh}

* 20 uA out of the reference diode, as ibias_ota
iota ibias 0 20u

* amplify state, released
vp1 p1 0 0
vp2 p2 0 {vdd}
vready ready 0 {vdd}
vp1h p1h 0 0
vp2h p2h 0 {vddh}

* input: inn on vcm_in, inp above it by the swept difference
vinn inn vcm_in 0
vdiff inp inn 0

xdut inp inn outp outn vcm_in vamp ibias p1 p2 ready p1h p2h cmfb cmfb vdd 0 ota

* the CMFB line holds its level on capacitors only: a bench path to the
* output average closes the common-mode loop at dc
rcmp outp cmfb 2G
rcmn outn cmfb 2G

.control
save outp outn cmfb vcm_in
dc vdiff -0.05 0.05 0.001
let out = v(outp) - v(outn)
meas dc coarse when out=0
let low = coarse - 0.002
let high = coarse + 0.002
dc vdiff $&low $&high 10u
let out = v(outp) - v(outn)
meas dc fine when out=0
let offset = fine * 1000
let slope = abs(deriv(out))
let gain_db = 20 * log10(vecmax(slope))
meas dc cm_v find v(cmfb) when out=0
echo "offset_mv = $&offset"
echo "dc_gain_db = $&gain_db"
.endc

.end
