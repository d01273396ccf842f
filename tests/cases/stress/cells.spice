* cells
.subckt amp in out vdd vss params: gain=1
xmp out in vdd vdd sg13_lv_pmos w={2u * gain} l=0.13u $ gain sets the width
xs mid vss
* comment between continuation lines
+ vdd inner
.ends amp

.subckt inner a b c
xmn a c b b sg13_lv_nmos w=1u l=0.13u
.ends inner
