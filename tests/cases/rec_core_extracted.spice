** stand-in for metia_tia_core as extracted: the range switches of rec_core.spice in fingers, some reversed
.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
eamp outp vcm vcm inp 1e6
einv outn vcm outp vcm -1
vcm vcm vss 0.6
X0 xp rangeb outp outp sg13_lv_pmos w=20u l=0.13u
X1 outp rangeb xp outp sg13_lv_pmos w=20u l=0.13u
X2 xp rangeb outp outp sg13_lv_pmos w=20u l=0.13u
X3 vss rangeb outp outp sg13_lv_pmos w=20u l=0.13u
rf xp inp 1.9k
rap outp ap 1k
X4 an rangeb ap ap sg13_lv_pmos w=20u l=0.13u
X5 ap rangeb an ap sg13_lv_pmos w=20u l=0.13u
ran an outn 1k
rrangeb rangeb vss 1k
rinn inn vss 1meg
rvcmfb vcmfb vss 1meg
rrange range vss 1meg
rib ib vss 1meg
c0 xp vss 1f
.ends
