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
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vcmfb}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=range}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: 5.2 mS at 0.33 mA, near weak inversion for low V_GS} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: matches M1} 160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0p l=3.5u w=240u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: 15 x ib; L 3.5u lowers V_DSAT by 15 mV at ss, 85 C for the margin at the 100 uA peak} 360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M0n l=3.5u w=240u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: matches M0p} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mb l=3.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib diode: 1/15 of each tail, at the tails' length} 760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_S over: one unit, D = 1 + gm R_S / 2 of 3.6} 960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mss l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source switch: 17 Ohm at slow, 8 % of 1/gm} -40 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=sp}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=rangeb}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M3 l=0.8u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load: V_DSAT 0.19 V at ss, 1.08 V, 85 C; L 0.8u keeps the vcmfb pole} 160 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 180 240 0 0 {name=l28 lab=vcmfb}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M4 l=0.8u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load: matches M3} 360 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=vcmfb}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=Rfp[12:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf sens: 13 units} 560 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 210 0 0 {name=l35 lab=outp,fsp[11:0]}
C {lab_pin.sym} 600 270 0 0 {name=l36 lab=fsp[11:0],inp}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=Rfn[12:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf sens: 13 units} 760 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 210 0 0 {name=l37 lab=outn,fsn[11:0]}
C {lab_pin.sym} 800 270 0 0 {name=l38 lab=fsn[11:0],inn}
C {sg13g2_pr/cap_cmim.sym} 1000 240 0 0 {name=Cfp model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
T {Cf sens: 10 fF} 960 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 210 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1000 270 0 0 {name=l40 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cfn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
T {Cf sens: 10 fF} -40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 450 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 0 510 0 0 {name=l42 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=Msfp l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Rf switch: 77 Ohm at slow, n-well on outp} 160 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 510 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 180 480 0 0 {name=l44 lab=rangeb}
C {lab_pin.sym} 220 450 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 220 480 0 0 {name=l46 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=Msfn l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Rf switch: matches Msfp} 360 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 510 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 380 480 0 0 {name=l48 lab=rangeb}
C {lab_pin.sym} 420 450 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 420 480 0 0 {name=l50 lab=outn}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=Rxp[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: 2 units series} 560 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 450 0 0 {name=l51 lab=xp,sxp}
C {lab_pin.sym} 600 510 0 0 {name=l52 lab=sxp,yp}
C {sg13g2_pr/rppd.sym} 800 480 0 0 {name=Rxn[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: 2 units series} 760 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 450 0 0 {name=l53 lab=xn,sxn}
C {lab_pin.sym} 800 510 0 0 {name=l54 lab=sxn,yn}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=Rxp2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: 1 unit across 5 units, 0.83 kOhm} 960 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 450 0 0 {name=l55 lab=yp}
C {lab_pin.sym} 1000 510 0 0 {name=l56 lab=inp}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=Rxp3[4:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: the 5 units} -40 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 690 0 0 {name=l57 lab=yp,zp[3:0]}
C {lab_pin.sym} 0 750 0 0 {name=l58 lab=zp[3:0],inp}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=Rxn2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: 1 unit across 5 units, 0.83 kOhm} 160 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 690 0 0 {name=l59 lab=yn}
C {lab_pin.sym} 200 750 0 0 {name=l60 lab=inn}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=Rxn3[4:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rf over: the 5 units} 360 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 690 0 0 {name=l61 lab=yn,zn[3:0]}
C {lab_pin.sym} 400 750 0 0 {name=l62 lab=zn[3:0],inn}
C {sg13g2_pr/cap_cmim.sym} 600 720 0 0 {name=Cxp model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
T {Cf over: 60 fF, sets over bandwidth} 560 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 690 0 0 {name=l63 lab=xp}
C {lab_pin.sym} 600 750 0 0 {name=l64 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=Cxn model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
T {Cf over: 60 fF} 760 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 690 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 800 750 0 0 {name=l66 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1400 1440 0 0 {name=Cnp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {neutralizes Msfp: off, its 30 fF from outp to xp acts as sensitive feedback capacitance} 1360 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1410 0 0 {name=l901 lab=xp}
C {lab_pin.sym} 1400 1470 0 0 {name=l902 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 1440 0 0 {name=Cnn model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {neutralizes Msfn: matches Cnp} 1560 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1410 0 0 {name=l903 lab=xn}
C {lab_pin.sym} 1600 1470 0 0 {name=l904 lab=outp}
C {sg13g2_pr/rppd.sym} 1000 720 0 0 {name=Rlp w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
T {RL sens half: 30 kOhm, CM sense} 960 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 690 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 1000 750 0 0 {name=l68 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rln w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
T {RL sens half: 30 kOhm} -40 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 930 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 0 990 0 0 {name=l70 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 200 960 0 0 {name=Csp model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
T {100 fF: cancels the CM sense pole} 160 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 930 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 200 990 0 0 {name=l72 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=Csn model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
T {100 fF: matches Csp} 360 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 930 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 400 990 0 0 {name=l74 lab=vcm}
C {sg13g2_pr/rppd.sym} 600 960 0 0 {name=Rop[2:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL over half: 3 units series} 560 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 930 0 0 {name=l75 lab=outp,op[1:0]}
C {lab_pin.sym} 600 990 0 0 {name=l76 lab=op[1:0],ap}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=Ron[2:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL over half: 3 units series} 760 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 930 0 0 {name=l77 lab=outn,on[1:0]}
C {lab_pin.sym} 800 990 0 0 {name=l78 lab=on[1:0],an}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=Msl l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {RL switch at the centre: no swing} 960 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 990 0 0 {name=l79 lab=an}
C {lab_pin.sym} 980 960 0 0 {name=l80 lab=rangeb}
C {lab_pin.sym} 1020 930 0 0 {name=l81 lab=ap}
C {lab_pin.sym} 1020 960 0 0 {name=l82 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range inverter} -40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l83 lab=rangeb}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=range}
C {lab_pin.sym} 20 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range inverter} 160 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1230 0 0 {name=l87 lab=rangeb}
C {lab_pin.sym} 180 1200 0 0 {name=l88 lab=range}
C {lab_pin.sym} 220 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l90 lab=vdd}
