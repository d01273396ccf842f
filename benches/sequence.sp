SICARD rail sequencing

* Case 1 brings vddh up first and vdd 5 us after its ramp ends, case 2 the
* reverse. Each case is its own transient from all rails at zero.
.param t_vddh = 1u
.param t_vdd = 16u

* rails
vdd_ramp vdd_source 0 pwl(0 0 {t_vdd} 0 {t_vdd + 10u} {vdd})
rdd vdd_source vdd 1
vddh_ramp vddh_source 0 pwl(0 0 {t_vddh} 0 {t_vddh + 10u} {vddh})
rddh vddh_source vddh 1

* vdd-domain levels
* vcm, refp and refn come from the vdd domain, so they follow its ramp.
bvcm vcm_source 0 v = 0.6 * v(vdd_source) / {vdd}
rcm vcm_source vcm 10
xcvcm vcm 0 cap_cmim w=115.5u l=115.5u
brefp refp_source 0 v = 0.85 * v(vdd_source) / {vdd}
rrefp refp_source refp 10
xcrefp refp 0 cap_cmim w=115.5u l=115.5u
brefn refn_source 0 v = 0.35 * v(vdd_source) / {vdd}
rrefn refn_source refn 10
xcrefn refn 0 cap_cmim w=115.5u l=115.5u

* phases
* A slow 2 us cycle, so that each rail ramp sees p1h high (follower gates
* held by vgb alone) and low (gates left on the level-shift capacitors).
* Each phase swings to its own rail as that rail ramps. Until vdd is within
* 10 % of its level the phase source holds p1h and p2h at vss and p1hb at
* vddh, because an hv switch on vddh with both of its sides near vss would
* see the whole of vddh.
vsample sample 0 pulse(0 1 50n 1n 1n 0.9u 2u)
vamplify amplify 0 pulse(0 1 1.05u 1n 1n 0.9u 2u)
bpowered powered 0 v = 0.5 * (1 + tanh((v(vdd) - {0.9 * vdd}) / 0.01))
bp1 p1_source 0 v = v(sample) * v(vdd)
rp1 p1_source p1 50
bp2 p2_source 0 v = v(amplify) * v(vdd)
rp2 p2_source p2 50
bp1h p1h_source 0 v = v(sample) * v(vddh) * v(powered)
rp1h p1h_source p1h 50
bp1hb p1hb_source 0 v = (1 - v(sample) * v(powered)) * v(vddh)
rp1hb p1hb_source p1hb 50
bp2h p2h_source 0 v = v(amplify) * v(vddh) * v(powered)
rp2h p2h_source p2h 50

* bias and core
.include ../circuits/core.sp
* ready follows p2, so the amplifier is released as soon as p2 rises.
xbias vdd vddh 0 vcm ibias vsink vgb vddoff bias
xcore sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 p2 p1h p1hb p2h cm cm vdd vddh 0 core

* mdac stand-in
* Cf from each fb to its summing node, the rest of the sampling array as
* one capacitor to vss, and the reset switch. The feedback and DAC switches
* are left out.
xcfp fbp sump cap_cmim w=17u l=17u
xcfn fbn sumn cap_cmim w=17u l=17u
xcsp sump 0 cap_cmim w=29.5u l=29.5u
xcsn sumn 0 cap_cmim w=29.5u l=29.5u
xresp sump p1 vcm_in 0 sg13_lv_nmos w=10u l=0.13u ng=2
xresn sumn p1 vcm_in 0 sg13_lv_nmos w=10u l=0.13u ng=2

* next stage
* 3 pF sampled on p2, left at refp or refn on p1
xsamplep outp p2 loadp 0 sg13_lv_nmos w=10u l=0.13u
xsamplen outn p2 loadn 0 sg13_lv_nmos w=10u l=0.13u
xloadp loadp 0 cap_cmim w=44.6u l=44.6u
xloadn loadn 0 cap_cmim w=44.6u l=44.6u
xpresetp loadp p1 refp 0 sg13_lv_nmos w=2u l=0.13u
xpresetn loadn p1 refn 0 sg13_lv_nmos w=2u l=0.13u

* comparator inputs of the next stage
xinputp vdd outp tail 0 sg13_lv_nmos w=4u l=0.13u
xinputn vdd outn tail 0 sg13_lv_nmos w=4u l=0.13u
xtail tail p2 0 0 sg13_lv_nmos w=2u l=0.13u

.control
* Every node goes to stress.dat, one record a case, for benches/stress.tcl.
set wr_singlescale
set wr_vecnames
set peak_all = 0
set short = 0

* case 1 brings vddh up first, case 2 vdd
foreach case 1 2
  if $case eq 2
    alterparam t_vdd = 1u
    alterparam t_vddh = 16u
    reset
    set appendwrite
  end
  * 50 ns steps give the same stress figures as 20 ns to 0.1 mV (typical)
  tran 20n 30u 0 50n
  wrdata stress.dat all
  let case_end = time[length(time) - 1]
  if case_end lt 29.9u
    set short = 1
  end

  * follower outputs
  let case_peak = 0
  foreach node outp outn fbp fbn
    let node_peak = vecmax(v($node))
    if node_peak gt case_peak
      let case_peak = node_peak
      let peak_time = vecmax(time * (v($node) ge node_peak))
      set peak_node = $node
    end
  end
  echo "# case $case: follower outputs peak on $peak_node, $&case_peak V at $&peak_time s"
  if case_peak gt $peak_all
    set peak_all = "$&case_peak"
  end
end

* A case cut short leaves no figure.
if $short eq 1
  echo "error: a case stopped early"
else
  echo "follower_out_max_v = $peak_all"
end
.endc

.end
