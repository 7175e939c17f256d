v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vcmfb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mn2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1:1 into the PMOS diode} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpd l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {PMOS diode for the replica feed} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpr l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {replica feed: 20 uA} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mrep l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=rs}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vref}
T {PMOS diode, well on its source: its V_SG falls faster with temperature than an NMOS V_GS, so vref rises only 0.50 mV/K at ss} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs w=0.5e-6 l=15.8e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=rs}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
T {16.5 kOhm: vref 0.75 V at tt, 0.71 V cold and 0.77 V hot at ss} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M7 l=2u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=ct}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
T {error amp tail: 0.53 mA, for the gm of M8} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M5 l=0.5u w=288u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l27 lab=d5}
C {lab_pin.sym} 180 240 0 0 {name=l28 lab=vcm}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=ct}
C {lab_pin.sym} 220 240 0 0 {name=l30 lab=vss}
T {error pair, vcm side: wide, its gate capacitance against the sense capacitors rolls the CM loop off above 1 MHz} 160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.5u w=288u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l31 lab=vcmfb}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=ct}
C {lab_pin.sym} 420 240 0 0 {name=l34 lab=vss}
T {error pair, vref side} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M9 l=0.8u w=240u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l36 lab=d5}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=d5}
C {lab_pin.sym} 620 240 0 0 {name=l38 lab=vdd}
T {dummy diode: matches M8 drain voltage} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M8 l=0.8u w=240u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l40 lab=vcmfb}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=vcmfb}
C {lab_pin.sym} 820 240 0 0 {name=l42 lab=vdd}
T {diode: core loads mirror it 1:1.33, gm for a high vcmfb pole} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 240 0 0 {name=Cw_vref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 1000 270 0 0 {name=l44 lab=vss}
T {wire vref} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cw_ct model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l45 lab=ct}
C {lab_pin.sym} 0 510 0 0 {name=l46 lab=vss}
T {wire ct} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 480 0 0 {name=Cw_d5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l47 lab=d5}
C {lab_pin.sym} 200 510 0 0 {name=l48 lab=vss}
T {wire d5} 160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 480 0 0 {name=Cw_pd model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 400 510 0 0 {name=l50 lab=vss}
T {wire pd} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 480 0 0 {name=Cw_rs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l51 lab=rs}
C {lab_pin.sym} 600 510 0 0 {name=l52 lab=vss}
T {wire rs} 560 530 0 0 0.2 0.2 {}
