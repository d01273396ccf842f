* MDAC capacitors and switches, both sides

* half-unit bottom plate to input, gate bootstrapped
.subckt mdac_sample_switch plate in gate vss
xn plate gate in vss sg13_lv_nmos w=4u l=0.13u $ under 400 ohm at the slow corners with the boost
.ends mdac_sample_switch

* half-unit bottom plate to refp
.subckt mdac_refp_switch plate refp control vdd
xp plate control refp vdd sg13_lv_pmos w=8u l=0.13u $ only 0.85 V of drive at refp: 640 ohm at slow_cold
.ends mdac_refp_switch

* half-unit bottom plate to refn
.subckt mdac_refn_switch plate refn control vss
xn plate control refn vss sg13_lv_nmos w=5u l=0.13u $ gate at vdd for 0.35 V: 650 ohm at slow_cold
.ends mdac_refn_switch

* top plates to vcm_in
.subckt mdac_reset_switch sum vcm_in p1e vss
xn sum p1e vcm_in vss sg13_lv_nmos w=10u l=0.13u ng=2 $ vcm_in up to 0.35 V, 1.75 pF a side; shared drain on sum
.ends mdac_reset_switch

* Cf bottom plate to the follower
.subckt mdac_feedback_switch plate fb p2h vss
xn fb p2h plate vss sg13_hv_nmos w=11u l=0.45u ng=2 $ 220 ohm at slow_cold, 400 at slow_hot; shared drain on fb
.ends mdac_feedback_switch

.subckt mdac inp inn sump sumn fbp fbn refp refn vcm_in gbp gbn
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 p1 p1e p2h vdd vss

* positive side, feedback capacitor
* Cf is two half units, so the gain rests on one unit cell
xcfp1 sump cfp cap_cmim w=12u l=12u $ 218 fF, 12 um a side for 0.39 % matching at 3 sigma
xcfp2 sump cfp cap_cmim w=12u l=12u
xsfp1 cfp inp gbp vss mdac_sample_switch
xsfp2 cfp inp gbp vss mdac_sample_switch
xfbp cfp fbp p2h vss mdac_feedback_switch

* positive side, half units
xcp1 sump bp1 cap_cmim w=12u l=12u
xcp2 sump bp2 cap_cmim w=12u l=12u
xcp3 sump bp3 cap_cmim w=12u l=12u
xcp4 sump bp4 cap_cmim w=12u l=12u
xcp5 sump bp5 cap_cmim w=12u l=12u
xcp6 sump bp6 cap_cmim w=12u l=12u
xsp1 bp1 inp gbp vss mdac_sample_switch
xsp2 bp2 inp gbp vss mdac_sample_switch
xsp3 bp3 inp gbp vss mdac_sample_switch
xsp4 bp4 inp gbp vss mdac_sample_switch
xsp5 bp5 inp gbp vss mdac_sample_switch
xsp6 bp6 inp gbp vss mdac_sample_switch
xrpp1 bp1 refp upb1 vdd mdac_refp_switch
xrpp2 bp2 refp upb2 vdd mdac_refp_switch
xrpp3 bp3 refp upb3 vdd mdac_refp_switch
xrpp4 bp4 refp upb4 vdd mdac_refp_switch
xrpp5 bp5 refp upb5 vdd mdac_refp_switch
xrpp6 bp6 refp upb6 vdd mdac_refp_switch
xrnp1 bp1 refn dn1 vss mdac_refn_switch
xrnp2 bp2 refn dn2 vss mdac_refn_switch
xrnp3 bp3 refn dn3 vss mdac_refn_switch
xrnp4 bp4 refn dn4 vss mdac_refn_switch
xrnp5 bp5 refn dn5 vss mdac_refn_switch
xrnp6 bp6 refn dn6 vss mdac_refn_switch

* positive side, reset and wires
xresetp sump vcm_in p1e vss mdac_reset_switch
xwsump sump vss cparasitic c=20f
xwfbp fbp vss cparasitic c=20f

* negative side, feedback capacitor
xcfn1 sumn cfn cap_cmim w=12u l=12u
xcfn2 sumn cfn cap_cmim w=12u l=12u
xsfn1 cfn inn gbn vss mdac_sample_switch
xsfn2 cfn inn gbn vss mdac_sample_switch
xfbn cfn fbn p2h vss mdac_feedback_switch

* negative side, half units
xcn1 sumn bn1 cap_cmim w=12u l=12u
xcn2 sumn bn2 cap_cmim w=12u l=12u
xcn3 sumn bn3 cap_cmim w=12u l=12u
xcn4 sumn bn4 cap_cmim w=12u l=12u
xcn5 sumn bn5 cap_cmim w=12u l=12u
xcn6 sumn bn6 cap_cmim w=12u l=12u
xsn1 bn1 inn gbn vss mdac_sample_switch
xsn2 bn2 inn gbn vss mdac_sample_switch
xsn3 bn3 inn gbn vss mdac_sample_switch
xsn4 bn4 inn gbn vss mdac_sample_switch
xsn5 bn5 inn gbn vss mdac_sample_switch
xsn6 bn6 inn gbn vss mdac_sample_switch
xrpn1 bn1 refp dnb1 vdd mdac_refp_switch
xrpn2 bn2 refp dnb2 vdd mdac_refp_switch
xrpn3 bn3 refp dnb3 vdd mdac_refp_switch
xrpn4 bn4 refp dnb4 vdd mdac_refp_switch
xrpn5 bn5 refp dnb5 vdd mdac_refp_switch
xrpn6 bn6 refp dnb6 vdd mdac_refp_switch
xrnn1 bn1 refn up1 vss mdac_refn_switch
xrnn2 bn2 refn up2 vss mdac_refn_switch
xrnn3 bn3 refn up3 vss mdac_refn_switch
xrnn4 bn4 refn up4 vss mdac_refn_switch
xrnn5 bn5 refn up5 vss mdac_refn_switch
xrnn6 bn6 refn up6 vss mdac_refn_switch

* negative side, reset and wires
xresetn sumn vcm_in p1e vss mdac_reset_switch
xwsumn sumn vss cparasitic c=20f
xwfbn fbn vss cparasitic c=20f

.ends mdac
