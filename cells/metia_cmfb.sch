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
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs w=0.5e-6 l=17.1e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=rs}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
T {17.9 kOhm: vref 0.77 V at tt; the integrating path holds vcm on vref, so this sets the tails' margin at the 100 uA peak} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M7 l=2u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=ct}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
T {error amp tail: 1.06 mA, gm of M8 for a vcmfb pole well above the crossover} -40 290 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M9 l=0.4u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l36 lab=d5}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=d5}
C {lab_pin.sym} 620 240 0 0 {name=l38 lab=vdd}
T {dummy diode: near the drain voltage of M8} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M8 l=0.4u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l40 lab=vcmfb}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=vcmfb}
C {lab_pin.sym} 820 240 0 0 {name=l42 lab=vdd}
T {diode at L 0.4u: a quarter of the gate capacitance per gm of the loads' length; Mx sets the ratio, so it need not match the loads} 760 290 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l53 lab=cs}
C {lab_pin.sym} -20 720 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l56 lab=vss}
T {integrator tail: about 5 uA} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l57 lab=ds}
C {lab_pin.sym} 180 720 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 220 750 0 0 {name=l59 lab=cs}
C {lab_pin.sym} 220 720 0 0 {name=l60 lab=vss}
T {integrator pair, vref side: L 2u against DIBL, ds and x differ by up to 0.25 V} 160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l61 lab=x}
C {lab_pin.sym} 380 720 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 420 750 0 0 {name=l63 lab=cs}
C {lab_pin.sym} 420 720 0 0 {name=l64 lab=vss}
T {integrator pair, vcm side: vcm up pulls x down} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=M13 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l66 lab=ds}
C {lab_pin.sym} 620 750 0 0 {name=l67 lab=ds}
C {lab_pin.sym} 620 720 0 0 {name=l68 lab=vdd}
T {mirror diode: wide for a low V_SG, M10 keeps its V_DS at ss, 1.08 V, 85 C} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M14 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 720 0 0 {name=l70 lab=ds}
C {lab_pin.sym} 820 750 0 0 {name=l71 lab=x}
C {lab_pin.sym} 820 720 0 0 {name=l72 lab=vdd}
T {mirror: matches M13} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=Mx l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l73 lab=vcmfb}
C {lab_pin.sym} 980 720 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1020 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 720 0 0 {name=l76 lab=vss}
T {slow path into vcmfb: 0.13 to 0.42 mA over the corners with x inside 0.65 to 0.80 V} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cx model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l77 lab=x}
C {lab_pin.sym} 0 990 0 0 {name=l78 lab=vss}
T {integrator: 0.5 pF puts the slow path's zero near 1 MHz, which doubles the CM loop gain at 1 MHz for a few degrees at the crossover} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=Cw_cs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l79 lab=cs}
C {lab_pin.sym} 200 990 0 0 {name=l80 lab=vss}
T {wire cs} 160 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 960 0 0 {name=Cw_ds model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l81 lab=ds}
C {lab_pin.sym} 400 990 0 0 {name=l82 lab=vss}
T {wire ds} 360 1010 0 0 0.2 0.2 {}
