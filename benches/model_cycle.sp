SICARD model: sample-state noise, then one clocked cycle with a near full-scale residue step
* The noise part is the sample state of the noise bench: the charge frozen on
* the sampling capacitors and the summing nodes' own noise. The phases start
* in that state, so the same deck then runs one cycle from it. The input
* moves to +0.124 V for the transient, D = 0, so the residue steps from the
* held level to +0.496 V once the DAC lines move at 26.3 ns.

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

* input, 25 ohm a side; the source belongs to the driver, so it is noiseless
vinp inp_s 0 dc 0.6 ac 0.5
rinp inp_s inp 25 noisy=0
vinn inn_s 0 dc 0.6 ac -0.5
rinn inn_s inn 25 noisy=0

* phases from the p1 state at t = 0, 100 ps edges through 50 ohm
vp1 p1_s 0 pulse({vdd} 0 23.9n 100p 100p 25.9n 50n)
rp1 p1_s p1 50 noisy=0
vp1e p1e_s 0 pulse({vdd} 0 23.6n 100p 100p 26.2n 50n)
rp1e p1e_s p1e 50 noisy=0
vp2 p2_s 0 pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
rp2 p2_s p2 50 noisy=0
vrdy rdy_s 0 pulse(0 {vdd} 26n 100p 100p 22.9n 50n)
rrdy rdy_s ready 50 noisy=0
vp1h p1h_s 0 pulse({vddh} 0 23.9n 100p 100p 25.9n 50n)
rp1h p1h_s p1h 50 noisy=0
vp1hb p1hb_s 0 pulse(0 {vddh} 23.9n 100p 100p 25.9n 50n)
rp1hb p1hb_s p1hb 50 noisy=0
vp2h p2h_s 0 pulse(0 {vddh} 25n 100p 100p 23.9n 50n)
rp2h p2h_s p2h 50 noisy=0

* DAC lines for D = 0: half units 1 to 3 up, 4 to 6 down, after ready
vup up_s 0 pulse(0 {vdd} 26.3n 100p 100p 22.6n 50n)
rup up_s up 50 noisy=0
vupb upb_s 0 pulse({vdd} 0 26.3n 100p 100p 22.6n 50n)
rupb upb_s upb 50 noisy=0
voff off 0 0
von on 0 {vdd}

xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xbsp inp gbp p1 vdd 0 bootstrap_switch
xbsn inn gbn p1 vdd 0 bootstrap_switch
xmdac inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn up up up off off off upb upb upb on on on
+ off off off up up up on on on upb upb upb p1 p1e p2h vdd 0 mdac
xdut sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cmfb cmfb
+ vdd vddh 0 core

* next stage: 3 pF a side behind an hv switch on p2h, reset to the opposite
* reference in p1, as in the stage bench
xswp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrsp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xswn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrsn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* sampled charge of each side referred to the input: the summing node less
* the mean of its eight half-unit bottom plates (Cf counts twice)
bcharge charge 0 v = (v(sump) - (2*v(xmdac.cfp) + v(xmdac.bp1) + v(xmdac.bp2) + v(xmdac.bp3)
+ + v(xmdac.bp4) + v(xmdac.bp5) + v(xmdac.bp6)) / 8) - (v(sumn) - (2*v(xmdac.cfn)
+ + v(xmdac.bn1) + v(xmdac.bn2) + v(xmdac.bn3) + v(xmdac.bn4) + v(xmdac.bn5) + v(xmdac.bn6)) / 8)
rcharge charge 0 1G noisy=0

* the CMFB sense node holds its level on capacitors only
rcmp xdut.ampp cmfb 2G noisy=0
rcmn xdut.ampn cmfb 2G noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sample state
noise v(charge) vinp dec 20 10k 10g
let sample_charge = onoise_total
echo "sample_charge $&sample_charge" > sample_noise.cfg
noise v(sump, sumn) vinp dec 20 10k 10g
let sample_sum = onoise_total
echo "sample_sum $&sample_sum" >> sample_noise.cfg

* One cycle. The second cycle of a two-cycle run differs by under 0.3 mV at
* typical, so the bootstrap warm-up is not repeated here.
alter vinp = 0.662
alter vinn = 0.538
save fbp fbn outp outn
tran 50p 49.5n 0 100p
wrdata cycle.dat v(fbp) v(fbn) v(outp) v(outn)
echo "lines 26.3e-9" > cycle.cfg
echo "judged 49e-9" >> cycle.cfg
.endc
.end
