v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=inp}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=inn}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=outp}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=outn}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=ib}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RD1 w=4e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=outn}
T {load 1.12k, I R_D of 0.31 V at -40 C for HD2, w 4u for matching} 30 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=RD2 w=4e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -220 0 0 {name=l4 lab=outp}
T {load 1.12k, I R_D of 0.31 V at -40 C for HD2, w 4u for matching} 430 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.18u w=57.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {gm/Id 14 at 0.39 mA, L 0.18u for V_DS when hot, tails still saturated} 40 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.18u w=57.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {gm/Id 14 at 0.39 mA, L 0.18u for V_DS when hot, tails still saturated} 440 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=RS w=4e-6 l=8.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 200 150 0 0 {name=l14 lab=sn}
T {547 Ohm sets 5.95 dB with the loads, which keeps Z over inside its window at ff, 1.08 V, 85 C} 230 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=2u w=240u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=sp}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 20 280 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vss}
T {20 units of M5, 0.39 mA at tt, L 2u for r_o} 40 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M4 l=2u w=240u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 420 280 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=vss}
T {20 units of M5, 0.39 mA at tt, L 2u for r_o} 440 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 0 {name=M5 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 220 0 0 {name=l23 lab=ib}
C {lab_pin.sym} -420 250 0 0 {name=l24 lab=ib}
C {lab_pin.sym} -380 280 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -380 250 0 0 {name=l26 lab=vss}
T {unit diode for the 20 uA ib, finger of the tails} -360 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=C1 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 800 -220 0 0 {name=l28 lab=outp}
T {31 fF against the Miller Cgd of M1} 830 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -50 0 0 {name=C2 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 800 -20 0 0 {name=l30 lab=outn}
T {31 fF against the Miller Cgd of M2} 830 -60 0 0 0.25 0.25 {}
T {bottom plates on the outputs, where added capacitance costs less bandwidth} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -250 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1100 -220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -250 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1200 -220 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 1100 -70 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1200 -70 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 1100 80 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 50 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1200 80 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 50 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 20 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 1300 80 0 0 {name=l44 lab=vss}
T {wiring estimate} 1100 110 0 0 0.2 0.2 {}
T {inp drives M1, whose drain is outn, so (outp - outn) / (inp - inn) = +2 without crossing} -700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1 l=1u w=175u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 20 -470 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 20 -500 0 0 {name=l48 lab=vdd}
T {bleed, 3.5 times MP3: 38 uA at slow, 0.12 mA at tt, 0.22 mA hot; wide for 0.15 V of V_SD at slow} 30 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP2 l=1u w=175u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 420 -470 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 420 -500 0 0 {name=l52 lab=vdd}
T {bleed, matches MP1, L 1u for matching and r_o} 430 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=MP3 l=1u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -420 -500 0 0 {name=l54 lab=pb}
C {lab_pin.sym} -380 -470 0 0 {name=l55 lab=pb}
C {lab_pin.sym} -380 -500 0 0 {name=l56 lab=vdd}
T {bleed diode, four fingers of MP1} -360 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=M6 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l57 lab=pb}
C {lab_pin.sym} -420 500 0 0 {name=l58 lab=ib}
C {lab_pin.sym} -380 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -380 500 0 0 {name=l60 lab=vss}
T {bleed reference, L 0.5u against 2u in M5, so its share of the tail rises from 15 % at -40 C to 40 % hot} -360 490 0 0 0.25 0.25 {}
T {MP1 and MP2 carry part of the pair current, so the loads drop less when hot and the pair keeps its V_DS at 1.08 V. The gain stays set by RD and RS.} -700 -650 0 0 0.2 0.2 {}
