* follower pair: one side
.subckt follower_pair gate fb out vsink vddh vss

* Every finger is its own instance: the kit draws length mismatch once per
* instance, so one multi-finger device would move all its fingers together
* (24 mV of differential offset between inner and replica at 3 sigma). The
* slope error, which the loop cannot see, still needs L = 0.7 um: 0.077 % at
* 0.45 um against the 0.04 % that the residue budget allows.

* inner follower, eight 37.5 uA fingers, 0.3 mA
xminner1 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u    ; W/L as at 0.45 um, for the same gm
xminner2 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner3 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner4 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner5 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner6 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner7 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u
xminner8 vddh gate fb vss sg13_hv_nmos w=7.8u l=0.7u

* replica, twice the fingers at the same density, 0.6 mA
xmrep1 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep2 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep3 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep4 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep5 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep6 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep7 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep8 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep9 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep10 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep11 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep12 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep13 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep14 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep15 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u
xmrep16 vddh gate out vss sg13_hv_nmos w=7.8u l=0.7u

* sinks, 25 uA fingers mirrored from the bias block's diode
xmsink1_1 fb vsink vss vss sg13_hv_nmos w=10u l=2u    ; long for matching, leaves 0.2 V at 0.35 V out
xmsink1_2 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_3 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_4 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_5 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_6 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_7 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_8 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_9 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_10 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_11 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink1_12 fb vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_1 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_2 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_3 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_4 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_5 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_6 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_7 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_8 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_9 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_10 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_11 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_12 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_13 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_14 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_15 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_16 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_17 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_18 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_19 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_20 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_21 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_22 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_23 out vsink vss vss sg13_hv_nmos w=10u l=2u
xmsink2_24 out vsink vss vss sg13_hv_nmos w=10u l=2u
.ends follower_pair
