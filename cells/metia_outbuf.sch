v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode at L 1u, so the sinks copy less when hot} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.25u w=250u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {follower: L 0.25u has the lowest V_T, V_GS 0.30 V at 1.08 V, 85 C} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.25u w=250u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {follower: matches M1} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=2u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {sink: 14 fingers of 8u, 0.2 mA, L 2u against DIBL} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=2u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {sink: matches M3} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cw_outp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
T {wire outp} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=Cw_outn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 0 270 0 0 {name=l24 lab=vss}
T {wire outn} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 240 0 0 {name=Cw_ib model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 200 270 0 0 {name=l26 lab=vss}
T {wire ib} 160 290 0 0 0.2 0.2 {}
