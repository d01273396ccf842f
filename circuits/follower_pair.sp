* follower pair: one side
.subckt follower_pair gate fb out vsink vddh vss
xminner vddh gate fb vss sg13_hv_nmos w=40u l=0.45u ng=8    ; 0.3 mA, gm near 3 mS
xmsink1 fb vsink vss vss sg13_hv_nmos w=60u l=1u ng=12      ; twelve 25 uA fingers
xmrep vddh gate out vss sg13_hv_nmos w=80u l=0.45u ng=16    ; replica, twice the width at twice the current
xmsink2 out vsink vss vss sg13_hv_nmos w=120u l=1u ng=24
xwfb fb vss cparasitic c=20f
xwout out vss cparasitic c=50f
.ends follower_pair
