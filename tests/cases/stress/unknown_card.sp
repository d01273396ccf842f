* a bipolar device is not rated here
xa a 0 0 0 sg13_lv_nmos w=1u l=0.13u
q1 a b 0 npn
.end
