SICARD stage: ten cycles of the worst-case sequence on transistors
* Cycle k samples vin(k) in p1 and amplifies it in p2; the residue is read
* just before p2 falls (48.9 ns into the cycle) and D from t1..t6 at 45 ns.
* The first cycle only brings the stage out of its operating point.
* benches/stage.tcl turns stage.dat and stage.cfg into the figures.

.include ../circuits/bias.sp
.include ../circuits/bootstrap_switch.sp
.include ../circuits/comparator.sp
.include ../circuits/decoder.sp
.include ../circuits/subadc.sp
.include ../circuits/mdac.sp
.include ../circuits/ota.sp
.include ../circuits/level_shifter.sp
.include ../circuits/follower_pair.sp
.include ../circuits/core.sp
.include ../circuits/stage.sp

.param period=50n
.csparam vdd_level = {vdd}
.csparam vddh_level = {vddh}

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* references and common mode, 10 ohm with 20 pF MIM decoupling
vcms vcm_s 0 0.6
rcm vcm_s vcm 10
xccm vcm 0 cap_cmim w=115u l=115u
vrefp refp_s 0 0.85
rrefp refp_s refp 10
xcrefp refp 0 cap_cmim w=115u l=115u
vrefn refn_s 0 0.35
rrefn refn_s refn 10
xcrefn refn 0 cap_cmim w=115u l=115u

* input sequence (differential, volts) with its D, after a warm-up cycle at
* +0.499 V that is not judged:
* -0.499 (-3)  +0.499 (+3)  -0.499 (-3)  0 (0)  +0.32 (+3, just above 5/8 Vref)
* -0.22 (-2)  -0.15 (-1)  +0.10 (+1)  +0.29 (+2)  -0.30 (-2)
* Each level steps in 100 ps at the start of its cycle, through 25 ohm a side.
vinp inp_s 0 pwl(0 0.8495
+ 50n 0.8495 50.1n 0.3505
+ 100n 0.3505 100.1n 0.8495 150n 0.8495 150.1n 0.3505 200n 0.3505 200.1n 0.6
+ 250n 0.6 250.1n 0.76 300n 0.76 300.1n 0.49 350n 0.49 350.1n 0.525
+ 400n 0.525 400.1n 0.65 450n 0.65 450.1n 0.745 500n 0.745 500.1n 0.45)
rinp inp_s inp 25
vinn inn_s 0 pwl(0 0.3505
+ 50n 0.3505 50.1n 0.8495
+ 100n 0.8495 100.1n 0.3505 150n 0.3505 150.1n 0.8495 200n 0.8495 200.1n 0.6
+ 250n 0.6 250.1n 0.44 300n 0.44 300.1n 0.71 350n 0.71 350.1n 0.675
+ 400n 0.675 400.1n 0.55 450n 0.55 450.1n 0.455 500n 0.455 500.1n 0.75)
rinn inn_s inn 25

* phases from the p1 state at t = 0, 100 ps edges through 50 ohm
vp1 p1_s 0 pulse({vdd} 0 23.9n 100p 100p 25.9n {period})
rp1 p1_s p1 50
vp1e p1e_s 0 pulse({vdd} 0 23.6n 100p 100p 26.2n {period})
rp1e p1e_s p1e 50
vp2 p2_s 0 pulse(0 {vdd} 25n 100p 100p 23.9n {period})
rp2 p2_s p2 50
vp1h p1h_s 0 pulse({vddh} 0 23.9n 100p 100p 25.9n {period})
rp1h p1h_s p1h 50
vp1hb p1hb_s 0 pulse(0 {vddh} 23.9n 100p 100p 25.9n {period})
rp1hb p1hb_s p1hb 50
vp2h p2h_s 0 pulse(0 {vddh} 25n 100p 100p 23.9n {period})
rp2h p2h_s p2h 50
vp2hb p2hb_s 0 pulse({vddh} 0 25n 100p 100p 23.9n {period})
rp2hb p2hb_s p2hb 50

xdut inp inn refp refn vcm p1 p1e p2 p1h p1hb p2h p2hb outp outn t1 t2 t3 t4 t5 t6 vdd vddh 0 stage

* next stage: 3 pF a side sampled in p2 through an hv switch, and left in p1
* at the reference opposite to its side's last residue sign (refn for outp,
* refp for outn), so every cycle starts with a full swing on the load
xsp outp p2h loadp 0 sg13_hv_nmos w=20u l=0.45u
xclp loadp 0 cap_cmim w=44.7u l=44.7u
xrp loadp p1h refn 0 sg13_hv_nmos w=10u l=0.45u
xsn outn p2h loadn 0 sg13_hv_nmos w=20u l=0.45u
xcln loadn 0 cap_cmim w=44.7u l=44.7u
xrn loadn p1h refp 0 sg13_hv_nmos w=10u l=0.45u

* comparator outputs see the next block's gate load
xwt1 t1 0 cparasitic c=10f
xwt2 t2 0 cparasitic c=10f
xwt3 t3 0 cparasitic c=10f
xwt4 t4 0 cparasitic c=10f
xwt5 t5 0 cparasitic c=10f
xwt6 t6 0 cparasitic c=10f

* the CMFB sense node holds its level on capacitors only: a bench path
* gives the t = 0 operating point a common-mode loop
rcmp xdut.xcore.ampp xdut.cmfb 2G
rcmn xdut.xcore.ampn xdut.cmfb 2G

.control
set num_threads=1
* A 200 ps maximum step moves no residue by more than 1 uV against 50 ps
* (typical, extracted core) and saves a fifth of the run; the edges are
* still resolved by the step control.
tran 100p 550n 0 200p

* supply charge over the last eight cycles
meas tran qvdd integ i(vdd) from=150n to=550n
meas tran qvddh integ i(vddh) from=150n to=550n
set vdd_now = $&vdd_level
set vddh_now = $&vddh_level
set charge_vdd = $&qvdd
set charge_vddh = $&qvddh

* the figures' own vectors, then every node for benches/stress.tcl. Both
* keep the simulator's own time points, because the clock edges and the
* comparator boost are shorter than any resampling step we could afford.
* Five digits are plenty for stress and keep that record near 0.5 GB.
set wr_singlescale
set wr_vecnames
wrdata stage.dat v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp_s) v(inn_s)
set numdgt = 4
wrdata stress.dat all
unset numdgt
echo "period 50e-9" > stage.cfg
echo "cycles 11" >> stage.cfg
echo "skip 1" >> stage.cfg
echo "residue_at 48.9e-9" >> stage.cfg
echo "decision_at 45e-9" >> stage.cfg
echo "cm_from 44.9e-9" >> stage.cfg
echo "settle_from 45.9e-9" >> stage.cfg
echo "vref 0.5" >> stage.cfg
echo "vdd $vdd_now" >> stage.cfg
echo "vddh $vddh_now" >> stage.cfg
echo "charge_vdd $charge_vdd" >> stage.cfg
echo "charge_vddh $charge_vddh" >> stage.cfg
echo "charge_window 400e-9" >> stage.cfg
.endc
.end
