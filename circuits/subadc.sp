* Sub-ADC: six comparators and the decoder
.subckt subadc inp inn gbp gbn refp refn p1 p1e p2 t1 t2 t3 t4 t5 t6 up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6 dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 ready vdd vss

* comparators, references swapped below zero
xcomp1 inp inn gbp gbn refn refp p1 p1e p2 t1 outn1 ready1 vdd vss comparator_k5
xcomp2 inp inn gbp gbn refn refp p1 p1e p2 t2 outn2 ready2 vdd vss comparator_k3
xcomp3 inp inn gbp gbn refn refp p1 p1e p2 t3 outn3 ready3 vdd vss comparator_k1
xcomp4 inp inn gbp gbn refp refn p1 p1e p2 t4 outn4 ready4 vdd vss comparator_k1
xcomp5 inp inn gbp gbn refp refn p1 p1e p2 t5 outn5 ready5 vdd vss comparator_k3
xcomp6 inp inn gbp gbn refp refn p1 p1e p2 t6 outn6 ready6 vdd vss comparator_k5

xdecoder t1 t2 t3 t4 t5 t6 ready1 ready2 ready3 ready4 ready5 ready6 p2 up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6 dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 ready vdd vss decoder
.ends subadc

* Threshold classes: k reference units a side on the comparator, for k/8 of
* Vref. Every unit is its own instance so that it draws its own mismatch.
.subckt comparator_k1 inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd vss
xcomparator inp inn gbp gbn refa refb p1 p1e p2 outp outn ready topp topn refbotp refbotn vdd vss comparator
xcrp1 topp refbotp cap_cmim w=2u l=2u
xcrn1 topn refbotn cap_cmim w=2u l=2u
.ends comparator_k1

.subckt comparator_k3 inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd vss
xcomparator inp inn gbp gbn refa refb p1 p1e p2 outp outn ready topp topn refbotp refbotn vdd vss comparator
xcrp1 topp refbotp cap_cmim w=2u l=2u
xcrp2 topp refbotp cap_cmim w=2u l=2u
xcrp3 topp refbotp cap_cmim w=2u l=2u
xcrn1 topn refbotn cap_cmim w=2u l=2u
xcrn2 topn refbotn cap_cmim w=2u l=2u
xcrn3 topn refbotn cap_cmim w=2u l=2u
.ends comparator_k3

.subckt comparator_k5 inp inn gbp gbn refa refb p1 p1e p2 outp outn ready vdd vss
xcomparator inp inn gbp gbn refa refb p1 p1e p2 outp outn ready topp topn refbotp refbotn vdd vss comparator
xcrp1 topp refbotp cap_cmim w=2u l=2u
xcrp2 topp refbotp cap_cmim w=2u l=2u
xcrp3 topp refbotp cap_cmim w=2u l=2u
xcrp4 topp refbotp cap_cmim w=2u l=2u
xcrp5 topp refbotp cap_cmim w=2u l=2u
xcrn1 topn refbotn cap_cmim w=2u l=2u
xcrn2 topn refbotn cap_cmim w=2u l=2u
xcrn3 topn refbotn cap_cmim w=2u l=2u
xcrn4 topn refbotn cap_cmim w=2u l=2u
xcrn5 topn refbotn cap_cmim w=2u l=2u
.ends comparator_k5
