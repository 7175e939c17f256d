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
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcm}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sense on vcm: MK/8, 1.6 uA at tt, one V_GS below vcm sets the trip at tt and when hot; W/L of 1/4 keeps it at 25 nA at the 100 uA peak at fast} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=floor}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {sense on floor: trips once inp falls to level, which sets the trip when cold} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=sense}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {mirror diode, short L keeps the sense node small} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MM l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=drive}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {8 times MD, so a sense current of MK/8 turns drive around} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MK l=3.5u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {8 to 19 uA from ib_core over the corners, 13 uA at tt: the trip current, and it discharges drive after a pulse. L as the core's tail diode, so the copy ratio holds} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MH l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=floor}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=drive}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {holds drive at floor less one V_GS at rest, 0.40 to 0.49 V, so MC starts near conduction} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC l=0.13u w=88u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {clamp: 2 mA at V_GS of 0.51 to 0.68 V with inp at 0.35 to 0.44 V; 88 um keeps the cell at 73 fF on inp} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CK model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 2100 30 0 0 {name=l30 lab=sense}
T {41 fF: a fast fall of inp pulls sense down before MS1 and MS2 conduct} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN l=3.5u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l34 lab=vss}
T {1.6 to 4.5 uA for the floor chain; L as the core's tail diode} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 280 240 0 0 {name=l36 lab=pgate}
C {lab_pin.sym} 320 210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l38 lab=vdd}
T {diode for MP2} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=floor}
C {lab_pin.sym} 580 240 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 620 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=vdd}
T {feeds MR and ML, 0.29 V of V_SD at 1.08 V, -40 C} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l43 lab=floor}
C {lab_pin.sym} 880 240 0 0 {name=l44 lab=floor}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=level}
C {lab_pin.sym} 920 240 0 0 {name=l46 lab=vss}
T {replica of MS2 at the chain current: floor is one V_GS of MS2 above level} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=ML l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l47 lab=level}
C {lab_pin.sym} 1180 240 0 0 {name=l48 lab=level}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l50 lab=vss}
T {level 0.31 to 0.38 V over the corners: the lowest trip, high enough that inp stays above 0.1 V on a 10 ns edge} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 240 0 0 {name=CF model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l51 lab=floor}
C {lab_pin.sym} 1500 270 0 0 {name=l52 lab=vss}
T {218 fF holds floor against the gate charge of MS2 and MH} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MS1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l53 lab=inn}
C {lab_pin.sym} -20 480 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 20 510 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 20 480 0 0 {name=l56 lab=vss}
T {dummy of MS1, drain on source so it never conducts} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MS2D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 280 480 0 0 {name=l58 lab=floor}
C {lab_pin.sym} 320 510 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 320 480 0 0 {name=l60 lab=vss}
T {dummy of MS2} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MCD l=0.13u w=88u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l62 lab=level}
C {lab_pin.sym} 620 510 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 620 480 0 0 {name=l64 lab=vss}
T {dummy of MC, off: its gate sits under inn as drive sits under inp at rest} 560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 480 0 0 {name=CKD model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 900 510 0 0 {name=l66 lab=sense_dummy}
T {dummy of CK} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MDD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l67 lab=sense_dummy}
C {lab_pin.sym} 1180 480 0 0 {name=l68 lab=sense_dummy}
C {lab_pin.sym} 1220 450 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l70 lab=vdd}
T {dummy of MD} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=MMD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 480 0 0 {name=l72 lab=sense_dummy}
C {lab_pin.sym} 1520 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l74 lab=vdd}
T {gate load of MM on the dummy node} 1460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=Cw_inp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l75 lab=inp}
C {lab_pin.sym} 0 750 0 0 {name=l76 lab=vss}
T {wire inp} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=Cw_inn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l77 lab=inn}
C {lab_pin.sym} 200 750 0 0 {name=l78 lab=vss}
T {wire inn} 160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=Cw_sense model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l79 lab=sense}
C {lab_pin.sym} 400 750 0 0 {name=l80 lab=vss}
T {wire sense} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 720 0 0 {name=Cw_sense_dummy model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=l81 lab=sense_dummy}
C {lab_pin.sym} 600 750 0 0 {name=l82 lab=vss}
T {wire sense_dummy} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=Cw_drive model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l83 lab=drive}
C {lab_pin.sym} 800 750 0 0 {name=l84 lab=vss}
T {wire drive} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=Cw_floor model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l85 lab=floor}
C {lab_pin.sym} 1000 750 0 0 {name=l86 lab=vss}
T {wire floor} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=Cw_level model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l87 lab=level}
C {lab_pin.sym} 1200 750 0 0 {name=l88 lab=vss}
T {wire level} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 720 0 0 {name=Cw_pgate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l89 lab=pgate}
C {lab_pin.sym} 1400 750 0 0 {name=l90 lab=vss}
T {wire pgate} 1360 770 0 0 0.2 0.2 {}
