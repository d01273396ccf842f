SICARD noise: input-referred estimate from .noise in each phase
* ngspice has no periodic noise analysis, so this is an estimate. The sample
* state gives the noise of the charge frozen on the sampling capacitors,
* referred to the input through C_S, plus the part that the summing node's
* parasitic capacitance freezes. The amplify state gives the noise at the
* replica outputs. benches/noise.tcl refers both to the input.

.include ../circuits/bias.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/core.sp
.include ../circuits/mdac.sp

.param ph=1

* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcms vcm_s 0 0.6
rcm vcm_s vcm 10
xccm vcm 0 cap_cmim w=115u l=115u
vrefp refp_s 0 0.85
rrefp refp_s refp 10
xcrefp refp 0 cap_cmim w=115u l=115u
vrefn refn_s 0 0.35
rrefn refn_s refn 10
xcrefn refn 0 cap_cmim w=115u l=115u

* input at zero; the 25 ohm source belongs to the driver, so it is noiseless
vinp inp_s 0 dc 0.6 ac 0.5
rinp inp_s inp 25 noisy=0
vinn inn_s 0 dc 0.6 ac -0.5
rinn inn_s inn 25 noisy=0

* phases held: ph = 1 is the sample state, ph = 0 the amplify state
vp1 p1 0 {vdd*ph}
vp1e p1e 0 {vdd*ph}
vp2 p2 0 {vdd*(1-ph)}
vrdy ready 0 {vdd*(1-ph)}
vp1h p1h 0 {vddh*ph}
vp1hb p1hb 0 {vddh*(1-ph)}
vp2h p2h 0 {vddh*(1-ph)}
vup up 0 {vdd*(1-ph)}
vupb upb 0 {vdd*ph}
voff off 0 0
von on 0 {vdd}

* blocks, D = 0 in the amplify state
xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd 0 bootstrap_switch
xbsn inn gbn p1 vdd 0 bootstrap_switch
xmdac inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn up up up off off off upb upb upb on on on
+ off off off up up up on on on upb upb upb p1 p1e p2h vdd 0 mdac
xdut sump sumn fbc_p fbc_n outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cmfb cmfb vdd vddh 0 core

* capacitor-ratio probe between the followers and the feedback switches
vratiop fbp fbc_p dc 0 ac 0
vration fbn fbc_n dc 0 ac 0

* next-stage load: 3 pF behind a closed hv sampling switch
xswp outp vddh loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xswn outn vddh loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u

* sampled charge of each side referred to the input: the summing node less
* the mean of its eight half-unit bottom plates (Cf counts twice)
bcharge charge 0 v = (v(sump) - (2*v(xmdac.cfp) + v(xmdac.bp1) + v(xmdac.bp2) + v(xmdac.bp3)
+ + v(xmdac.bp4) + v(xmdac.bp5) + v(xmdac.bp6)) / 8) - (v(sumn) - (2*v(xmdac.cfn)
+ + v(xmdac.bn1) + v(xmdac.bn2) + v(xmdac.bn3) + v(xmdac.bn4) + v(xmdac.bn5) + v(xmdac.bn6)) / 8)
rcharge charge 0 1G noisy=0

* noiseless bench dc paths for the nodes that only capacitors hold in p2
rhsp sump vcm_in 1G noisy=0
rhsn sumn vcm_in 1G noisy=0
rhgp xdut.gatep vgb 1G noisy=0
rhgn xdut.gaten vgb 1G noisy=0
rhcp xdut.ampp cmfb 2G noisy=0
rhcn xdut.ampn cmfb 2G noisy=0

.control
set num_threads=1

* sample state: the charge frozen on the capacitors, and the summing nodes'
* own noise, which the parasitic capacitance there freezes as well
op
noise v(charge) vinp dec 20 10k 10g
let sample_charge = onoise_total
set sample_charge = $&sample_charge
reset
noise v(sump, sumn) vinp dec 20 10k 10g
let sample_sum = onoise_total
set sample_sum = $&sample_sum

* amplify state: capacitor ratio at the feedback switches, then the noise at
* the replica outputs
alterparam ph=0
reset
op
alter @vratiop[acmag] = 0.5
alter @vration[acmag] = -0.5
ac dec 10 100k 1meg
let ratio = mean(abs((v(sump) - v(sumn)) / (v(fbp) - v(fbn))))
set ratio = $&ratio
alter @vratiop[acmag] = 0
alter @vration[acmag] = 0
noise v(outp, outn) vinp dec 20 10k 10g
let amplify_out = onoise_total
set amplify_out = $&amplify_out

* benches/noise.tcl refers the parts to the input
echo "sample_charge $sample_charge" > noise.cfg
echo "sample_sum $sample_sum" >> noise.cfg
echo "ratio $ratio" >> noise.cfg
echo "amplify_out $amplify_out" >> noise.cfg
echo "gain 4" >> noise.cfg
.endc
.end
