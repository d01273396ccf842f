SICARD stage at static input levels, for the model's agreement row
* A template for benches/levels.tcl, which fills in the fields between at signs: a
* run holds its first level for a warm-up cycle, then each of its levels
* for a whole cycle, read just before p2 falls (48.9 ns into the cycle) and
* D from t1..t6 at 45 ns. The first cycle after the operating point is
* 0.3 to 0.6 mV off the settled residue at typical, so it is not read.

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

* input, stepping in 100 ps at the start of each cycle, 25 ohm a side
vinp inp_s 0 pwl(@INPUT_P@)
rinp inp_s inp 25
vinn inn_s 0 pwl(@INPUT_N@)
rinn inn_s inn 25

* phases from the p1 state at t = 0, as in the stage bench, 100 ps edges
* through 50 ohm; the residue is read in the last cycle
.param period=50n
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

* next stage: 3 pF a side sampled in p2, reset in p1 to the reference
* opposite to its side's full-scale residue, as in the stage bench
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
* gives the operating point a common-mode loop
rcmp xdut.xcore.ampp xdut.cmfb 2G
rcmn xdut.xcore.ampn xdut.cmfb 2G

.control
set num_threads=1
save v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p @STOP@ 0 200p
@MEASURES@
.endc
.end
