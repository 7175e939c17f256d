v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ib_core}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib_cmfb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ib_pa}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ib_buf}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ib_alr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=ngate}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {mirror unit, L 4u for matching and r_o} 50 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {mirror unit, Vsg 0.6 V at 10 uA} 450 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l9 lab=casc}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 820 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vdd}
T {quarter unit, 2.5 uA for cascode bias} 850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MO1 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l13 lab=ib_core}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 1220 -330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l16 lab=vdd}
T {two units, 20 uA, saturated to 0.75 V at 1.08 V} 1250 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MO2 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l17 lab=ib_cmfb}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1620 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -300 0 0 {name=l20 lab=vdd}
T {two units, 20 uA, saturated to 0.75 V at 1.08 V} 1650 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MO3 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l21 lab=ib_pa}
C {lab_pin.sym} 1980 -300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 2020 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 -300 0 0 {name=l24 lab=vdd}
T {two units, 20 uA, saturated to 0.75 V at 1.08 V} 2050 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MO4 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l25 lab=ib_buf}
C {lab_pin.sym} 2380 -300 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 2420 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 -300 0 0 {name=l28 lab=vdd}
T {two units, 20 uA, saturated to 0.75 V at 1.08 V} 2450 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MO5 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 0 {name=l101 lab=ib_alr}
C {lab_pin.sym} 2780 -300 0 0 {name=l102 lab=pgate}
C {lab_pin.sym} 2820 -330 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2820 -300 0 0 {name=l104 lab=vdd}
T {two units, 20 uA, saturated to 0.75 V at 1.08 V} 2850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=vss}
T {unit, weak inversion so I tracks kT/q/R_B} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MC2 l=1u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=casc}
C {lab_pin.sym} 420 -70 0 0 {name=l35 lab=drain}
C {lab_pin.sym} 420 -100 0 0 {name=l36 lab=vss}
T {cascode, MN2 drain tracks ngate} 450 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=224u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=drain}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=degen}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=vss}
T {K = 4 units, area for 1 % sigma} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=RB w=2e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 0 {name=l41 lab=degen}
C {lab_pin.sym} 420 130 0 0 {name=l42 lab=vss}
T {R_B 4.6k, 20 uA out at tt} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MB2 l=1u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=casc}
C {lab_pin.sym} 780 -100 0 0 {name=l44 lab=casc}
C {lab_pin.sym} 820 -70 0 0 {name=l45 lab=stack}
C {lab_pin.sym} 820 -100 0 0 {name=l46 lab=vss}
T {density of MC2} 850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB1 l=2u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l47 lab=stack}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=stack}
C {lab_pin.sym} 820 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l50 lab=vss}
T {density of MN1} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=pgate}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=kick}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=ngate}
C {lab_pin.sym} 20 300 0 0 {name=l54 lab=vss}
T {injector, off once ngate is up} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l55 lab=kick}
C {lab_pin.sym} 380 300 0 0 {name=l56 lab=ngate}
C {lab_pin.sym} 420 330 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 420 300 0 0 {name=l58 lab=vss}
T {detector, sinks the pull-up when running} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RS w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l59 lab=sense}
C {lab_pin.sym} 420 430 0 0 {name=l60 lab=vss}
T {sense 10.4k, residual current probe} 450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l61 lab=pull1}
C {lab_pin.sym} 780 300 0 0 {name=l62 lab=ngate}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l64 lab=vdd}
T {weak pull-up, 6 x 10u} 850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l65 lab=pull2}
C {lab_pin.sym} 1080 300 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 1120 270 0 0 {name=l67 lab=pull1}
C {lab_pin.sym} 1120 300 0 0 {name=l68 lab=vdd}
T {pull-up stack} 1150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MU3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l69 lab=pull3}
C {lab_pin.sym} 1380 300 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 1420 270 0 0 {name=l71 lab=pull2}
C {lab_pin.sym} 1420 300 0 0 {name=l72 lab=vdd}
T {pull-up stack} 1450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MU4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l73 lab=pull4}
C {lab_pin.sym} 1680 300 0 0 {name=l74 lab=ngate}
C {lab_pin.sym} 1720 270 0 0 {name=l75 lab=pull3}
C {lab_pin.sym} 1720 300 0 0 {name=l76 lab=vdd}
T {pull-up stack} 1750 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MU5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l77 lab=pull5}
C {lab_pin.sym} 1980 300 0 0 {name=l78 lab=ngate}
C {lab_pin.sym} 2020 270 0 0 {name=l79 lab=pull4}
C {lab_pin.sym} 2020 300 0 0 {name=l80 lab=vdd}
T {pull-up stack} 2050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MU6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l81 lab=kick}
C {lab_pin.sym} 2280 300 0 0 {name=l82 lab=ngate}
C {lab_pin.sym} 2320 270 0 0 {name=l83 lab=pull5}
C {lab_pin.sym} 2320 300 0 0 {name=l84 lab=vdd}
T {pull-up stack} 2350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l85 lab=ngate}
C {lab_pin.sym} 0 630 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l87 lab=pgate}
C {lab_pin.sym} 200 630 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l89 lab=degen}
C {lab_pin.sym} 400 630 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l91 lab=drain}
C {lab_pin.sym} 600 630 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l93 lab=casc}
C {lab_pin.sym} 800 630 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l95 lab=stack}
C {lab_pin.sym} 1000 630 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l97 lab=kick}
C {lab_pin.sym} 1200 630 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l99 lab=sense}
C {lab_pin.sym} 1400 630 0 0 {name=l100 lab=vss}
T {estimated wiring on main nets} 0 650 0 0 0.2 0.2 {}
T {MC2 holds MN2 drain off the supply because the lv NMOS has strong DIBL in weak inversion (about 60 %/V at L 2u).} 0 -500 0 0 0.2 0.2 {}
T {MB1 and MB2 copy the densities of MN1 and MC2 so that MN2 sees the same Vds as MN1 at every corner.} 0 -470 0 0 0.2 0.2 {}
T {The pull-up stack is gated by ngate, so it is fully on at zero current and weaker once running.} 0 220 0 0 0.2 0.2 {}
