v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=inn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=alr}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=range}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=8u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode: 20 uA, 1 uA a finger, L 8u so the copies ignore V_DS} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one finger of MB: 1 uA into MPB} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {PMOS diode, 0.25 uA a finger} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=nt}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {one finger: 0.25 uA into MNT} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPV l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {2 uA into the vb diode, stiff against the sense string current} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vc}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {0.25 uA into MK} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPCX l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vcx}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {one more finger into MK in overload; ten lifted vc past gp's floor at ss, 1.08 V, 85 C} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MSC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=vc}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=range}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vcx}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=vss}
T {on in overload: MK's current doubles} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MNT l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=nt}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=nt}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=vss}
T {diode, 25 nA a finger for the OTA tail and the n path} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MDB l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=vss}
T {vb: pair V_GS plus about 0.2 V of tail V_DS} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MK l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=vc}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=vc}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vb}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=vss}
T {vc = vb + V_GS of MK; 2 um lowers vc, and the residual at 100 uA, ss, 1.08 V, 85 C falls from 8.8 to 4.5 mV} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 240 0 0 {name=R1P[8:0] w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 210 0 0 {name=l45 lab=outp,sp[7:0]}
C {lab_pin.sym} 2000 270 0 0 {name=l46 lab=sp[7:0],ap}
T {9 units of 200 kOhm from outp} 1960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=R2P w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l47 lab=ap}
C {lab_pin.sym} 0 510 0 0 {name=l48 lab=vb}
T {1 unit to vb: alpha = 1/10} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 480 0 0 {name=R1N[8:0] w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 0 {name=l49 lab=outn,sn[7:0]}
C {lab_pin.sym} 400 510 0 0 {name=l50 lab=sn[7:0],an}
T {matches R1P} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 480 0 0 {name=R2N w=0.5e-6 l=67.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 450 0 0 {name=l51 lab=an}
C {lab_pin.sym} 800 510 0 0 {name=l52 lab=vb}
T {matches R2P} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MT l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l53 lab=tl}
C {lab_pin.sym} 1180 480 0 0 {name=l54 lab=nt}
C {lab_pin.sym} 1220 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l56 lab=vss}
T {tail 25 nA: 12.5 nA a side} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MTX l=8u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l57 lab=tx}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=nt}
C {lab_pin.sym} 1620 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l60 lab=vss}
T {nine more fingers in overload: gm of the pair x10} 1560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l61 lab=tl}
C {lab_pin.sym} 1980 480 0 0 {name=l62 lab=range}
C {lab_pin.sym} 2020 510 0 0 {name=l63 lab=tx}
C {lab_pin.sym} 2020 480 0 0 {name=l64 lab=vss}
T {tail switch, on in overload} 1960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=d1}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=an}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=tl}
C {lab_pin.sym} 20 720 0 0 {name=l68 lab=vss}
T {pair, weak inversion in both ranges, 80 um2 for 0.4 mV sigma} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 380 720 0 0 {name=l70 lab=ap}
C {lab_pin.sym} 420 750 0 0 {name=l71 lab=tl}
C {lab_pin.sym} 420 720 0 0 {name=l72 lab=vss}
T {pair, outp side: drives gp down as outp - outn rises} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M1C l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 780 720 0 0 {name=l74 lab=vc}
C {lab_pin.sym} 820 750 0 0 {name=l75 lab=d1}
C {lab_pin.sym} 820 720 0 0 {name=l76 lab=vss}
T {cascode: the lv NMOS alone gives V_A under 2 V} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M2C l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 1180 720 0 0 {name=l78 lab=vc}
C {lab_pin.sym} 1220 750 0 0 {name=l79 lab=d2}
C {lab_pin.sym} 1220 720 0 0 {name=l80 lab=vss}
T {cascode, output side} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=M3 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l81 lab=e1}
C {lab_pin.sym} 1580 720 0 0 {name=l82 lab=e1}
C {lab_pin.sym} 1620 690 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 720 0 0 {name=l84 lab=vdd}
T {mirror diode, long for r_o} 1560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=M4 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l85 lab=gp}
C {lab_pin.sym} 1980 720 0 0 {name=l86 lab=e1}
C {lab_pin.sym} 2020 690 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=l88 lab=vdd}
T {mirror output into gp, V_A 30 to 100 V} 1960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MSP l=0.6u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l89 lab=inp}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l92 lab=vdd}
T {inp source: V_DSAT 0.215 V at 100 uA, ss, 1.08 V, 85 C. Short for gate leakage and drain capacitance} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MSN l=0.6u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l93 lab=inn}
C {lab_pin.sym} 380 960 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 420 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l96 lab=vdd}
T {inn source: matches MSP} 360 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MPR l=0.6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 780 960 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 820 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l100 lab=vdd}
T {1/15 copy of MSP} 760 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MDN l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l101 lab=gn}
C {lab_pin.sym} 1180 960 0 0 {name=l102 lab=gn}
C {lab_pin.sym} 1220 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 960 0 0 {name=l104 lab=vdd}
T {1/45 diode of MSN: takes the sink current MPR leaves, so I_n falls by 3 uA for each uA more of I_p} 1160 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=vc}
C {lab_pin.sym} 1620 990 0 0 {name=l107 lab=ns}
C {lab_pin.sym} 1620 960 0 0 {name=l108 lab=vss}
T {cascode keeps the sink off DIBL} 1560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MNS l=12u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l109 lab=ns}
C {lab_pin.sym} 1980 960 0 0 {name=l110 lab=nt}
C {lab_pin.sym} 2020 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l112 lab=vss}
T {17 nA: I0 = 17 nA / (1/15 + 1/45), about 0.19 uA a source} 1960 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNSX l=12u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=nsx}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=nt}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vss}
T {I0 x10 in overload} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l117 lab=ns}
C {lab_pin.sym} 380 1200 0 0 {name=l118 lab=range}
C {lab_pin.sym} 420 1230 0 0 {name=l119 lab=nsx}
C {lab_pin.sym} 420 1200 0 0 {name=l120 lab=vss}
T {sink switch, on in overload} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CGP model=cap_cmim w=51.3e-6 l=51.3e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l121 lab=gp}
C {lab_pin.sym} 800 1230 0 0 {name=l122 lab=vdd}
T {C_int 39.5 pF: MIM, because a thin-oxide MOS cap leaks 40 pA/um2 at 0.8 V} 760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CGN model=cap_cmim w=40e-6 l=40e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l123 lab=gn}
C {lab_pin.sym} 1200 1230 0 0 {name=l124 lab=vdd}
T {4.8 pF: filters the n path's mirror noise above about 5 kHz} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MAP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l125 lab=gp}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 lab=alr}
C {lab_pin.sym} 1620 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l128 lab=vdd}
T {alr low: gp to vdd, MSP off; long for low leakage when on} 1560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MAN l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l129 lab=gn}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 lab=alr}
C {lab_pin.sym} 2020 1170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l132 lab=vdd}
T {alr low: gn to vdd, MSN off} 1960 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MCP l=0.6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=kick}
C {lab_pin.sym} -20 1440 0 0 {name=l162 lab=gp}
C {lab_pin.sym} 20 1410 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l164 lab=vdd}
T {start clamp: copy of MPR, I_p / 15} -40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=MCN l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l165 lab=kn}
C {lab_pin.sym} 380 1440 0 0 {name=l166 lab=gn}
C {lab_pin.sym} 420 1410 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l168 lab=vdd}
T {copy of MDN} 360 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MKD l=8u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l169 lab=kn}
C {lab_pin.sym} 780 1440 0 0 {name=l170 lab=kn}
C {lab_pin.sym} 820 1470 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 820 1440 0 0 {name=l172 lab=vss}
T {diode, 12 fingers, L 8u against DIBL} 760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MKM l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l173 lab=kick}
C {lab_pin.sym} 1180 1440 0 0 {name=l174 lab=kn}
C {lab_pin.sym} 1220 1470 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=l176 lab=vss}
T {about 1/24 of MCN: kick falls while I_p is under about I0 / 20} 1160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MKS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l177 lab=k1}
C {lab_pin.sym} 1580 1440 0 0 {name=l178 lab=kick}
C {lab_pin.sym} 1620 1410 0 0 {name=l179 lab=gp}
C {lab_pin.sym} 1620 1440 0 0 {name=l180 lab=vdd}
T {pulls gp down while kick is low, off by gp - vdd once kick is high} 1560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1440 0 0 {name=MKA l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l181 lab=kick}
C {lab_pin.sym} 1980 1440 0 0 {name=l182 lab=alr}
C {lab_pin.sym} 2020 1410 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2020 1440 0 0 {name=l184 lab=vdd}
T {alr low: kick to vdd, MKS off} 1960 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=MKL l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 0 {name=l185 lab=k1}
C {lab_pin.sym} 2380 1440 0 0 {name=l186 lab=nt}
C {lab_pin.sym} 2420 1470 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2420 1440 0 0 {name=l188 lab=vss}
T {two fingers of nt, about 50 nA} 2360 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=Cw_gp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l133 lab=gp}
C {lab_pin.sym} 0 1710 0 0 {name=l134 lab=vss}
T {wire gp} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1680 0 0 {name=Cw_gn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1650 0 0 {name=l135 lab=gn}
C {lab_pin.sym} 200 1710 0 0 {name=l136 lab=vss}
T {wire gn} 160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1680 0 0 {name=Cw_ap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1650 0 0 {name=l137 lab=ap}
C {lab_pin.sym} 400 1710 0 0 {name=l138 lab=vss}
T {wire ap} 360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1680 0 0 {name=Cw_an model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1650 0 0 {name=l139 lab=an}
C {lab_pin.sym} 600 1710 0 0 {name=l140 lab=vss}
T {wire an} 560 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1680 0 0 {name=Cw_vb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1650 0 0 {name=l141 lab=vb}
C {lab_pin.sym} 800 1710 0 0 {name=l142 lab=vss}
T {wire vb} 760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1680 0 0 {name=Cw_vc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1650 0 0 {name=l143 lab=vc}
C {lab_pin.sym} 1000 1710 0 0 {name=l144 lab=vss}
T {wire vc} 960 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1680 0 0 {name=Cw_nt model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1650 0 0 {name=l145 lab=nt}
C {lab_pin.sym} 1200 1710 0 0 {name=l146 lab=vss}
T {wire nt} 1160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1680 0 0 {name=Cw_tl model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1650 0 0 {name=l147 lab=tl}
C {lab_pin.sym} 1400 1710 0 0 {name=l148 lab=vss}
T {wire tl} 1360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1680 0 0 {name=Cw_d1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1650 0 0 {name=l149 lab=d1}
C {lab_pin.sym} 1600 1710 0 0 {name=l150 lab=vss}
T {wire d1} 1560 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1680 0 0 {name=Cw_d2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1650 0 0 {name=l151 lab=d2}
C {lab_pin.sym} 1800 1710 0 0 {name=l152 lab=vss}
T {wire d2} 1760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1680 0 0 {name=Cw_e1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1650 0 0 {name=l153 lab=e1}
C {lab_pin.sym} 2000 1710 0 0 {name=l154 lab=vss}
T {wire e1} 1960 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1680 0 0 {name=Cw_pb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 1650 0 0 {name=l155 lab=pb}
C {lab_pin.sym} 2200 1710 0 0 {name=l156 lab=vss}
T {wire pb} 2160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1680 0 0 {name=Cw_inp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1650 0 0 {name=l157 lab=inp}
C {lab_pin.sym} 2400 1710 0 0 {name=l158 lab=vss}
T {wire inp} 2360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1680 0 0 {name=Cw_inn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1650 0 0 {name=l159 lab=inn}
C {lab_pin.sym} 2600 1710 0 0 {name=l160 lab=vss}
T {wire inn} 2560 1730 0 0 0.2 0.2 {}
T {The n source carries three times the sink current less three times the p copy, so the two move in opposite senses, the n source is off above 4/3 I0 of net ambient, and negative offsets up to 4 I0 Z are nulled.} 0 -520 0 0 0.2 0.2 {}
T {gp integrates on CGP. Every leakage into gp needs an error of I_leak / (alpha gm) at the output, so gp carries no thin-oxide capacitor.} 0 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1680 0 0 {name=Cw_kick model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1650 0 0 {name=l189 lab=kick}
C {lab_pin.sym} 2800 1710 0 0 {name=l190 lab=vss}
T {wire kick} 2760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1680 0 0 {name=Cw_kn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 1650 0 0 {name=l191 lab=kn}
C {lab_pin.sym} 3000 1710 0 0 {name=l192 lab=vss}
T {wire kn} 2960 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1680 0 0 {name=Cw_k1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 1650 0 0 {name=l193 lab=k1}
C {lab_pin.sym} 3200 1710 0 0 {name=l194 lab=vss}
T {wire k1} 3160 1730 0 0 0.2 0.2 {}
T {Start clamp. From gp at vdd (alr rising, or power-up with alr high) MSP carries nothing until gp is a threshold below vdd, and the error amplifier sees only the n source's largest current (about 17 mV at the output), so gp falls at only 20 to 200 V/s. While I_p is under about I0 / 20, kick is low and MKS pulls gp down with about 50 nA. It lets go well before the standing current, at the cost of about a tenth of the negative offset that the n path nulls. MKS is a PMOS because an off NMOS at V_GS = 0 leaks nA into gp at ff and 85 C. A limiter under a source follower (an NMOS enable on alr) stalled the transient as MKS let go, so alr low holds kick high instead.} 0 -460 0 0 0.2 0.2 {}
