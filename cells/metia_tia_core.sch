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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair: gm 3.1 mS at 0.3 mA, L 1u for r_o} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {pair: matches M1} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0 l=4u w=480u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {tail: 30 x ib, L 4u holds it against the input CM swing} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mb l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {ib diode: 1/30 of the tail} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vcmfb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {load: 0.3 mA, L 1u for r_o} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=vcmfb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {load: matches M3} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=Rfp[12:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=outp,fsp[11:0]}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=fsp[11:0],inp}
T {Rf sens: 13 units} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=Rfn[12:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 0 {name=l27 lab=outn,fsn[11:0]}
C {lab_pin.sym} 200 270 0 0 {name=l28 lab=fsn[11:0],inn}
T {Rf sens: 13 units} 160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=Cfp model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 400 270 0 0 {name=l30 lab=inp}
T {Cf sens: 10 fF} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=Cfn model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 600 270 0 0 {name=l32 lab=inn}
T {Cf sens: 10 fF} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=Msfp l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=rangeb}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=outp}
T {Rf switch: about 90 Ohm, n-well on outp} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=Msfn l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 980 240 0 0 {name=l38 lab=rangeb}
C {lab_pin.sym} 1020 270 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 1020 240 0 0 {name=l40 lab=outn}
T {Rf switch: matches Msfp} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rxp[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l41 lab=xp,sxp}
C {lab_pin.sym} 0 510 0 0 {name=l42 lab=sxp,yp}
T {Rf over: 2 units series} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=Rxn[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 0 {name=l43 lab=xn,sxn}
C {lab_pin.sym} 200 510 0 0 {name=l44 lab=sxn,yn}
T {Rf over: 2 units series} 160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=Rxp2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 0 {name=l45 lab=yp}
C {lab_pin.sym} 400 510 0 0 {name=l46 lab=inp}
T {Rf over: 1 unit across 2 units, 0.67 kOhm} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=Rxp3[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l47 lab=yp,zp}
C {lab_pin.sym} 600 510 0 0 {name=l48 lab=zp,inp}
T {Rf over: the 2 units} 560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 480 0 0 {name=Rxn2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 450 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 800 510 0 0 {name=l50 lab=inn}
T {Rf over: 1 unit across 2 units, 0.67 kOhm} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=Rxn3[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l51 lab=yn,zn}
C {lab_pin.sym} 1000 510 0 0 {name=l52 lab=zn,inn}
T {Rf over: the 2 units} 960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=Cxp model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 0 750 0 0 {name=l54 lab=inp}
T {Cf over: 60 fF, sets over bandwidth} -40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 720 0 0 {name=Cxn model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 200 750 0 0 {name=l56 lab=inn}
T {Cf over: 60 fF} 160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=Rlp w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 400 690 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 400 750 0 0 {name=l58 lab=vcm}
T {RL sens half: 30 kOhm, CM sense} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=Rln w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 600 750 0 0 {name=l60 lab=vcm}
T {RL sens half: 30 kOhm} 560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=Csp model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 800 750 0 0 {name=l62 lab=vcm}
T {100 fF: cancels the CM sense pole} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 720 0 0 {name=Csn model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1000 750 0 0 {name=l64 lab=vcm}
T {100 fF: matches Csp} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rop[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l65 lab=outp,outp}
C {lab_pin.sym} 0 990 0 0 {name=l66 lab=ap,ap}
T {RL over half: 2 units parallel} -40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=Ron[1:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 930 0 0 {name=l67 lab=outn,outn}
C {lab_pin.sym} 200 990 0 0 {name=l68 lab=an,an}
T {RL over half: 2 units parallel} 160 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=Msl l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=ap}
C {lab_pin.sym} 380 960 0 0 {name=l70 lab=rangeb}
C {lab_pin.sym} 420 990 0 0 {name=l71 lab=an}
C {lab_pin.sym} 420 960 0 0 {name=l72 lab=ap}
T {RL switch at the centre: no swing} 360 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=Mi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=rangeb}
C {lab_pin.sym} 580 960 0 0 {name=l74 lab=range}
C {lab_pin.sym} 620 990 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l76 lab=vss}
T {range inverter} 560 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=Mi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l78 lab=range}
C {lab_pin.sym} 820 990 0 0 {name=l79 lab=rangeb}
C {lab_pin.sym} 820 960 0 0 {name=l80 lab=vdd}
T {range inverter} 760 1010 0 0 0.2 0.2 {}
