* core: amplifier, level shifters and followers
.subckt core sump sumn fbp fbn outp outn vcm_in vgb vddoff vsink ibias p1 p2 ready p1h p1hb p2h cms cmg vdd vddh vss
xota sumn sump ampp ampn vcm_in vamp ibias p1 p2 ready p1h p2h cms cmg vdd vss ota
xlsp ampp gatep vamp vgb vddoff p1h p1hb vddh vss level_shifter
xlsn ampn gaten vamp vgb vddoff p1h p1hb vddh vss level_shifter
xfpp gatep fbp outp vsink vddh vss follower_pair
xfpn gaten fbn outn vsink vddh vss follower_pair
xcvgb vgb vss cap_cmim w=26u l=26u                         ; 1 pF, the gate plates draw on vgb in p1
.ends core
