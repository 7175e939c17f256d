** stand-in for metia_tia_core: an ideal inverting core with two range switches
.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
*.PININFO vdd:B vss:B inp:B inn:B outp:B outn:B vcm:B vcmfb:B range:B ib:B
eamp outp vcm vcm inp 1e6
einv outn vcm outp vcm -1
vcm vcm vss 0.6
XMsfp xp rangeb outp outp sg13_lv_pmos w=60u l=0.13u ng=12
+ m=1
rf xp inp 1.9k
rap outp ap 1k
XMsl an rangeb ap ap sg13_lv_pmos w=40u l=0.13u ng=8 m=1
ran an outn 1k
rrangeb rangeb vss 1k
rinn inn vss 1meg
rvcmfb vcmfb vss 1meg
rrange range vss 1meg
rib ib vss 1meg
.ends
