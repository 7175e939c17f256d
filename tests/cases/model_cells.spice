* cells for the model bench's tests: the core drawn in fingers, the other cells as netlisted
.subckt metia_tia_core vdd vss inp inn outp outn vcm vcmfb range ib
X5 sp inp outp vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X6 outp inp sp vss sg13_lv_nmos w=10u l=0.5u pre_layout=0
X12 sn inn outn vss sg13_lv_nmos w=10u l=0.5u pre_layout=0
X13 outn inn sn vss sg13_lv_nmos w=10u l=0.5u pre_layout=0
X1 vdd vcmfb outp vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X2 outp vcmfb vdd vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X3 vdd vcmfb outn vdd sg13_lv_pmos w=10u l=1u pre_layout=0
X11 vss ib sp vss sg13_lv_nmos w=20u l=4u pre_layout=0
X15 sn ib vss vss sg13_lv_nmos w=20u l=4u pre_layout=0
X20 ib ib vss vss sg13_lv_nmos w=8u l=4u pre_layout=0
X0 outp rangeb xp outp sg13_lv_pmos w=5u l=0.13u pre_layout=0
.ends

.subckt metia_postamp vdd vss inp inn outp outn ib
XRD1 vdd outn vss rppd w=4e-6 l=17.2e-6 m=1
XRD2 vdd outp vss rppd w=4e-6 l=17.2e-6 m=1
XM1 outn inp sp vss sg13_lv_nmos w=57.6u l=0.18u ng=8 m=1
XM2 outp inn sn vss sg13_lv_nmos w=57.6u l=0.18u ng=8 m=1
XRS sp sn vss rppd w=4e-6 l=8.4e-6 m=1
XM3 sp ib vss vss sg13_lv_nmos w=240u l=2u ng=20 m=1
XM4 sn ib vss vss sg13_lv_nmos w=240u l=2u ng=20 m=1
XMP1 outn pb vdd vdd sg13_lv_pmos w=175u l=1u ng=14 m=1
XMP2 outp pb vdd vdd sg13_lv_pmos w=175u l=1u ng=14 m=1
XMP3 pb pb vdd vdd sg13_lv_pmos w=50u l=1u ng=4 m=1
.ends

.subckt metia_outbuf vdd vss inp inn outp outn ib
XM1 vdd inp outp vss sg13_lv_nmos w=250u l=0.25u ng=25 m=1
XM2 vdd inn outn vss sg13_lv_nmos w=250u l=0.25u ng=25 m=1
XM3 outp ib vss vss sg13_lv_nmos w=112u l=2u ng=14 m=1
XM4 outn ib vss vss sg13_lv_nmos w=112u l=2u ng=14 m=1
.ends
