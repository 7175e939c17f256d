# metia design notes

The channel follows the shunt-feedback stage of Phang's thesis, "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.1 (equations 3.1 to 3.3). The core's load resistor is switched together with its feedback resistor, both built from one rppd unit, so the loop gain g_m R_o falls with the transimpedance and the closed-loop bandwidth stays near a / (2 pi Z C_in) in both ranges.

Unless a note names another command, figures come from `signoff run signoff/metia.toml`. Since the core was drawn, that run simulates the core's capacitance-only extraction with the other blocks as schematics; figures of the first channel, of design attempts and of the make targets in doc/records come from the schematic, except those of `make compression`, which runs the extracted core. Each note says which. Scratch runs made while designing used copies of the channel's decks and are not part of the project.

## Core sizing as built

The core follows Revision 1 of the plan. Its pair has two matched tails with one rppd unit between the sources, shorted by an NMOS switch in the sensitive range, so the overload loop gain comes from source degeneration and the shunt load could be raised.

| item | value | reason |
|---|---|---|
| rppd unit | w 1 um, l 3.6 um, 1.00 kOhm at typ | one unit for R_f, RL and R_S, so the step is a count of units |
| pair | 120 um / 0.5 um at 0.33 mA each | g_m 5.2 mS near weak inversion, V_GS1 0.37 V at tt |
| tails | two of 240 um / 3.5 um, 15 times the 20 uA bias each | L for r_o against the input CM swing, shortened from 4 um for the margin at the 100 uA peak (see "Common-mode loop and margins") |
| R_S, overload | one unit between the sources | D = 1 + g_m R_S / 2 of 3.6 |
| source switch | NMOS 140 um / 0.13 um on rangeb | 17 Ohm at slow, 8 % of 1 / g_m1 |
| loads | PMOS 320 um / 0.8 um in 20 um fingers | V_DSAT 0.19 V at ss, 1.08 V, 85 C; L 0.8 um keeps the vcmfb pole above the CM crossover |
| R_f, sensitive | 13 units in series | Z_core 11.8 kOhm with a_sens of about 14 |
| R_f, overload branch | PMOS switch (90 um) then 2 units plus 0.83 kOhm (1 unit across 5) | Z_core 1.18 kOhm, step 20.07 dB at tt on the schematic |
| RL, overload | 3 units in series on each side, PMOS switch (40 um) between the centre nodes | R_o,over raised by about D |
| Cf | 10 fF sensitive, 60 fF switched with the overload branch | unchanged |
| Cn | cap_cmim 4.5 um x 4.5 um from xp to outn and from xn to outp | cancels the off R_f switches' capacitance in the sensitive range |
| CMFB | PMOS replica diode 40 um / 0.5 um over 17.9 kOhm, error pair 288 um / 0.5 um on 1.06 mA, diodes 360 um and 300 um / 0.4 um, integrating path into vcmfb | CM reference 0.77 V at tt; see "Common-mode loop and margins" |

The switch record (`make switches`, doc/records/switches.txt, on the extracted core with every finger of each switch shorted) gives -2.29 % at tt and -3.61 % at slow on Z_core over with all three overload switches shorted. The R_f switch alone is -1.98 % at tt, inside its 3 % budget there, and -3.12 % at slow. The RL switch is -0.51 % at slow. The source switch is off in the overload range and is checked in the sensitive range instead, by an operating-point run of the channel at tt, slow and fast (R_on 13.0, 16.5 and 11.0 Ohm against 1 / g_m1 of 191, 205 and 179 Ohm).

## Z over corners

Channel figures at 1 MHz from `signoff run signoff/metia.toml` with the extracted core, and the core's share of the overload range from `make switches` (schematic, no switch shorted).

| corner | rppd sheet | Z sens | Z_core over | Z over | step |
|---|---|---|---|---|---|
| tt | 0.00 dB | 86.29 dBOhm | 61.46 dBOhm | 66.22 dBOhm | 19.94 to 20.20 dB (30 samples) |
| slow | +0.83 dB | 87.35 dBOhm | 62.45 dBOhm | 67.46 dBOhm | |
| fast | -0.92 dB | 85.17 dBOhm | | 64.97 dBOhm | |

Both ranges keep at least 0.56 dB inside their windows at every corner with the extracted core.

## Failures met on the way

### Sensitive-range loop gain is limited by r_o
- The plan asked for a_sens of 24. A g_m/g_ds sweep of sg13_lv_nmos at 0.3 mA and V_DS 0.4 V gave 22 at L = 0.5 um and 25 at L = 1 um, so g_m (r_oN || r_oP) stays near 12 to 15 whatever RL is.
- Fix: the sensitive RL is large (two 30 kOhm halves) and a_over was lowered to about 1.8 to keep a_sens / a_over near the range ratio. Cf over (60 fF) trims the overload bandwidth. The stab bench gives a loop gain of 23.4 dB in the sensitive range and 4.1 dB in the overload range at tt, each including its feedback factor. Bandwidths are 96.9 and 97.8 MHz, a ratio of 1.01.

### An NMOS range switch near 0.7 V is nearly off
- A 20 um NMOS with its gate at 1.2 V and both ends at 0.7 V measured 1.9 kOhm, because its body sits at 0 V.
- Fix: PMOS switches with the n-well tied to their source, driven low by the range inverter. A 20 um PMOS measured 273 Ohm at the same point.

### CMFB phase margin of 37 degrees in the sensitive range
- The 30 kOhm sense halves and the error amplifier's gate form a pole near 200 MHz, and the core's loads had more transconductance than the loop needed.
- Fix: 100 fF across each sense half cancels the sense pole, and the loads were narrowed to 40 um so the CM loop gain is about 13 dB. The margin is 83 degrees at tt and 61 degrees at slow.
- A first try with a 2 um / 2 um error pair starved the error amplifier's tail and left 0.2 dB of CM loop gain. The pair went back to 8 um / 1 um.

### Current injection of the stab bench had the wrong sign
- The measurement tests' two-pole loop decks showed that the current-injection ratio must be i_y / i_x with i_y flowing into the feedback side. The bench first used the opposite sign, which reads the phase margin high.
- Fix: both loops use ti = iy / (1 - iy). The cases in tests/cases/loop.sp cover it.

### THD of the overload range missed 1 % on the first core
- The first core made 1.42 % HD2 at tt and 3.44 % at slow. The photocurrent is drawn from inp only, so the core's input common mode swings by I R_f / 2 and the tail node with it, and the pair itself ran from 0 to 110 mV of differential input with 1 + a_over of only 2.8.
- Attempts on the first core: core current doubled (2.09 % at tt, Z over out of its window); tail at L = 4 um (1.49 %, kept); cascoded tail with a wider pair (1.09 %, sensitive bandwidth 63 MHz); CMFB sensing the input common mode (2.41 %, 12 degrees of CM margin at slow).
- Fix, Revision 1: degenerated split tails, raised shunt load, CM reference raised to 0.80 V with wider loads, and a pair near weak inversion. Attempts on the new core, each run with the thd bench at tt and slow through a scratch copy of the channel:
  1. One unit of R_S with the old pair and loads: core HD2 1.27 % at tt and 2.06 % at slow. The sources fell to 0.08 V at the slow extreme, so the tails left saturation.
  2. Loads 100 um wide and the CM reference 60 mV higher: core HD2 0.17 % at tt and 0.41 % at slow, but at ss, 1.08 V and 85 C the loads ran out of V_SD and the CM loop lost control (vcm 57 mV under its reference).
  3. Pair 120 um / 0.5 um (V_GS1 60 mV lower) with 160 um loads: core HD2 0.06 % at tt, 0.27 % at slow and 0.03 % at fast (kept).
- With the post amplifier resized for both temperature ends, `make stages` (doc/records/stages.txt) gave a channel THD of 0.21 % at tt, 0.65 % at slow and 0.45 % at fast on the schematic. With the bleed below and the extracted core, `signoff run` gives 0.29, 0.77 and 0.27 %, and the row `thd` is met.

### Hot low-supply THD and pulse error
- With the first resized post amplifier the channel gave 0.37 % (ss), 1.16 % (tt) and 2.37 % (ff) THD at 1.08 V and 85 C, and a pulse error of 3.72 dB at ff. The core itself stays under 0.45 % HD2 there. The post amplifier's load drop follows the PTAT bias to about 0.55 V when hot, while its input common mode, the core's output, stays near 0.8 V, so its pair fell to 0.11 V of V_DS at the extreme and the sensitive pulse compressed.
- Attempt 1: the first post amplifier with the new core met the three hot low-supply THD cases (0.64 to 0.89 %), but gave 1.30 % at slow, where its pair is coldest.
- Attempt 2: the post amplifier resized for both temperature ends (load 1.12 kOhm, pair 57.6 um / 0.18 um, 0.39 mA a side). 0.65 % at slow, but the hot low-supply cases above.
- Attempt 3: a post amplifier mirror whose copy ratio falls when hot (diode at L = 1 um against tails at L = 2 um) met its own HD2 everywhere (0.37 % at worst), but its gain fell from 5.95 dB at slow to 4.75 dB hot and zt_over kept only 0.10 dB of margin.
- Attempt 4: rhigh loads and R_S (TC1 -2300 ppm/K) flattened the load drop (0.31 V cold, 0.30 to 0.38 V hot), but with only 0.155 V for I R_S / 2 plus V_eff at gain 2, the pair's 1 / g_m is two thirds of the degeneration and follows the rppd bias, while R_S follows rhigh. The gain ran from 4.83 to 7.55 dB and zt_sens left its window at slow (88.89 dBOhm).
- Attempt 5: a PMOS bleed into each load (MP1, MP2) that carries part of the pair current, with a PTAT current. It keeps the hot/cold drop ratio, so 0.45 % at slow and 1.12 % at ff hot.
- Fix (kept): the bleed's reference comes from an NMOS copy at L = 0.5 um of the 2 um bias diode (M6). Its current rises much faster than the PTAT bias, so the bleed carries about 15 % of the tail current at ss and -40 C and about 40 % at 85 C. The load drop is 0.27 V at slow (the bleed takes 38 uA there) and stays near 0.33 V at 1.08 V and 85 C. The gain is set by R_D, R_S and the pair, less the bleed's output conductance across R_D (a review estimate of 1 to 5 %). R_S was then lowered by 3 % and later by 1.8 % more to hold the gain at ff, 1.08 V. With the extracted core the rows `thd_hot_low`, `main_hot_low` and `sink_hot_low` are met (0.23 to 0.56 %, at most 1.84 dB, at least 0.29 V).
- The bleed depends on the kit's threshold against length near 0.5 um, which no corner varies. A scratch run (R_S at 556 Ohm) with 20 mV in series with M6's gate (more bleed) gave THD of 0.64 to 0.91 % and both Z inside their windows at tt and ff at 1.32 V and 85 C, ff at 1.08 V and 85 C, and slow. With -20 mV the THD was 0.12 to 0.72 %. The sf and fs corners have not been run.

### Core output CM swing over 15 mV
- The photocurrent's common-mode half is drawn through R_f from the core's outputs, so the CM loop has to supply it. With a 16 um / 1 um error pair the core's output CM swung 29 mV p-p at full scale.
- A 96 um / 0.5 um error pair with a 0.53 mA tail gave 16.0 to 16.5 mV p-p and 48 degrees of CM margin in the sensitive range (44.3 degrees at ss, 1.32 V, -40 C). A 64 um / 0.25 um pair moved the crossover to 108 MHz and cut the margin to 41 degrees, and an 80 um pair gave 43 degrees at ss, 1.32 V, -40 C. A larger sense capacitor (215 fF) changed nothing.
- Fix: the error pair widened to 288 um / 0.5 um. Its gate capacitance on vcm, against the 100 fF sense capacitors, rolls the CM loop off above a few MHz, which lowers the crossover while the gain at 1 MHz rises. The swing is 12.4 to 12.8 mV p-p at the three corners and the CM margin 58 degrees (53 degrees at ss, 1.32 V, -40 C). The row `core_cm_swing` is met.

### Follower sinks at 1.08 V and 85 C
- The constant-gm bias makes every current proportional to T / R, so the post amplifier's load drop grows by about 19 % from 27 to 85 C. With the first followers the outn sink kept only 0.11 V at ss, 1.08 V and 85 C.
- Widening the followers to 72 um lifted slow from 0.10 to 0.17 V but not the hot case.
- Fix: followers 250 um / 0.25 um (the lowest V_T of the kit's lengths, V_GS 0.21 to 0.30 V at 1.08 V and 85 C) and sinks 112 um / 2 um at 0.2 mA each. The sinks keep at least 0.20 V in the pulse bench at 1.08 V and 85 C, and the row `sink_hot_low` is met.
- The post amplifier alone is run at the six cases with the core's full-scale output through 395 Ohm, at the core's own output common mode for each case (`make postamp-alone`, doc/records/postamp_alone.txt).

### Sensitive bandwidth of the extracted core
- With the revised core drawn, the channel's sensitive bandwidth fell from 83 to 85 MHz on the schematic to 67 to 69 MHz on the extracted core, and bw_ratio reached 1.58 at fast (limit 1.5).
- Cause: the off R_f switches. Extraction gives 30.6 fF from outp to xp (and the same on the n side), about 24.5 fF of it inside the 90 um switch. In the sensitive range xp sits at inp through the overload string, so this capacitance acts as feedback capacitance across R_f sens, three times the 10 fF of Cf sens. Deleting only those two capacitors from the extracted netlist restored 82 MHz at fast. A narrower switch would break the 3 % R_on budget at slow.
- Fix: two cross-coupled capacitors, xp to outn and xn to outp (cap_cmim 4.5 um x 4.5 um), cancel the switches' off capacitance for the differential signal. In a copy of the extracted netlist at fast they brought the sensitive bandwidth to 78.8 MHz and the ratio to 1.34, with no peaking. Removing Cf sens instead gave only 71 MHz. With the capacitors drawn, the channel gives 78.7 to 80.3 MHz in the sensitive range and a ratio of at most 1.34, and the sensitive phase margin is 74 degrees at slow.

## Operating range at 1.08 V and 85 C

The first drawn channel was signed off at tt, slow and fast only. At ss, 1.08 V and 85 C its core loads sat at 0.243 V of V_SD against a V_DSAT of 0.250 V before any signal, because the CM reference (an NMOS replica over an rppd resistor, both fed from the PTAT bias) rose by 92 mV from -40 to 85 C while the loads' V_DSAT rose by 89 mV. The extracted channel there gave bw_sens of 52.5 MHz, a bandwidth ratio of 1.53 and a step of 20.66 dB (`signoff sim signoff/metia.toml ac --at vdd=1.08 --at temp=85` at the three process corners, before the change), and the crossing record showed 40 mV of CM swing at ff.

The stack was closed on operating points before any change to the reference. The rules are those of the plan's second revision: loads at V_DSAT + 50 mV at rest and at V_DSAT at the peaks, tails at V_DSAT at the peaks, at both temperature ends. The peaks are 100 uA in the overload range and 10 uA in the sensitive range, where the output swings as far and the CM loop droops less, so the sensitive peak sets the loads' need. Figures below are DC operating points of the schematic netlists, whose DC equals the capacitance-only extraction, at 1.08 V with rppd at wcs.

| ss, 1.08 V | landed, 85 C | now, 85 C | now, -40 C | rule |
|---|---|---|---|---|
| CM reference vref | 0.822 V | 0.771 V | 0.709 V | |
| core output CM at rest | 0.837 V | 0.779 V | 0.716 V | |
| load V_SD less V_DSAT, rest | -7 mV | +112 mV | +240 mV | 50 mV or more |
| load V_SD less V_DSAT, 100 uA overload peak | -20 mV | +58 mV | +181 mV | 0 or more |
| load V_SD less V_DSAT, 10 uA sensitive peak | -60 mV | +47 mV | +174 mV | 0 or more |
| tail V_DS less V_DSAT, 100 uA overload peak | +18 mV | +4 mV | +2 mV | 0 or more |
| tail V_DSAT | 0.227 V | 0.227 V | 0.138 V | |
| V_GS1 at rest | 0.393 V | 0.387 V | 0.418 V | |

The changes:
- Loads 320 um / 0.8 um (twice the W/L) lower their V_DSAT from 0.250 to 0.189 V at ss and 85 C. The CMFB diodes M8 and M9 follow at 240 um / 0.8 um, so the mirror ratio stays 1.33.
- The replica is a PMOS diode (40 um / 0.5 um, its n-well on its source) over 16.5 kOhm. Its V_SG falls faster with temperature than the NMOS replica's V_GS, so the reference rises 0.50 mV/K at ss instead of 0.74 mV/K, and it sits 51 mV lower when hot and 21 mV lower when cold.
- The own row `tail_headroom` (0.15 V fixed) is replaced by three rows from a headroom bench (`metia/headroom_bench.py`), which finds the core's tails and loads by their connections in the netlist that signoff simulates, extracted fingers included, and reads V_DS and V_DSAT at rest and at both peaks. Its rows hold at 1.08 and 1.32 V and at -40 and 85 C at each process corner. The thinnest margins are the tails at slow (+2.4 mV at -40 C, +3.5 mV at 85 C), because the reference must stay low enough for the CM swing at 85 C.

Attempts on the way, each run with the ac, thd and stab benches on a scratch copy of the extracted netlist with the added devices in parallel:
1. Loads 400 um / 1 um with the old reference lowered by 24 to 34 mV: every AC row and the CM swing (14.3 to 14.8 mV) met at 1.08 V and 85 C, but pm_cmfb fell to 41 degrees at fast. The loads' gate capacitance on vcmfb grew 2.5 times and pulled the vcmfb pole under the CM crossover.
2. Loads 280 um / 0.7 um: pm_cmfb 56 degrees at fast, but a CM swing of 15.1 mV at ss, 1.08 V, 85 C, because the shorter loads' r_o lowers the CM loop gain once they near triode at the peak.
3. Tails 320 um / 4 um for the cold margin: the core's own HD2 at slow rose from 0.27 to 0.36 %, so the tails stayed at 240 um.
4. Replica sizes of the NMOS diode from 1 um / 2 um to 160 um / 1 um all rose 0.69 to 0.75 mV/K, because the IR term is PTAT whatever the diode. The PMOS diode was kept.

With loads of 320 um / 0.8 um and the reference at 18 kOhm the scratch estimate of the CM swing at ss, 1.08 V, 85 C was 14.8 mV, but the drawn core gave 16.7 mV. A further 21 mV off the reference (16.5 kOhm) brought it to 14.67 mV. The CM swing there is linear (its second harmonic is 1 % of the fundamental), set by the CM loop gain at 1 MHz, which is near its weak-inversion limit for this error amplifier. A wider error pair (432 um) made it worse (17.1 mV).

Results on the extracted core (`signoff run signoff/metia.toml`, rows at 1.08 V and 85 C at each process corner):

| row at 1.08 V, 85 C | tt | slow (ss) | fast (ff) | limit |
|---|---|---|---|---|
| zt_sens_hot_low (dBOhm) | 85.85 | 86.81 | 84.93 | 84.02 to 88.02 |
| zt_over_hot_low (dBOhm) | 65.64 | 66.62 | 64.70 | 64.02 to 68.02 |
| bw_sens_hot_low (MHz) | 71.8 | 66.8 | 78.0 | at least 50 |
| bw_over_hot_low (MHz) | 92.8 | 84.4 | 102.9 | at least 50 |
| bw_ratio_hot_low | 1.29 | 1.26 | 1.32 | at most 1.4 |
| core_cm_swing_hot_low (mV p-p) | 13.09 | 14.67 | 11.58 | at most 15 |

The CMFB margin paid for it. pm_cmfb fell from 55.7 to 47.9 degrees at fast (51.0 at tt, 53.6 at slow), above the row's 45 degrees and below the plan's aim of 60 degrees, which the landed channel also missed at fast.


## Common-mode loop and margins

The error amplifier's diode M8 sets the impedance of vcmfb, and vcmfb carries the gates of 640 um of core load. Measured with the loop closed, those gates present 12.6 pF below 1 MHz and about 4.7 pF near the crossover at tt, most of it the loads' gate-drain capacitance multiplied by the core's own CM gain. With M8 at 240 um / 0.8 um (2.9 mS) the vcmfb pole sat near 89 MHz, against a CM crossover of 54 to 79 MHz, and the amplifier's gain of about 0.9 left the loop at 29 dB, 3 dB down by 2.5 MHz.

The CMFB now has two paths into vcmfb:
- The fast path is the old error pair on twice the tail current (M7 at 192 um, 1.06 mA), loaded by M8 at 360 um / 0.4 um. At L = 0.4 um the diode gives about three times the transconductance for less gate capacitance than before, so the vcmfb pole moves to about 335 MHz. M8 no longer matches the loads' length, and it does not need to, because the slow path sets the balance.
- The slow path is a small pair (M10, M11, 8 um / 2 um on about 5 uA) with a PMOS mirror, integrating on Cx (0.5 pF MIM) at x, which drives Mx (5 um / 0.5 um) from vcmfb to vss. Mx carries 0.13 to 0.42 mA over the corners, and x stays between 0.65 and 0.80 V. The slow path raises the DC gain to 41 dB and places a zero near 1 MHz, so the gain at 1 MHz doubles while the phase at the crossover loses only a few degrees. It also holds vcm within 9 mV of vref at every corner.

CM loop of the sensitive range (stab bench, extracted core, `signoff sim signoff/metia.toml stab --corner tt,slow,fast`). The vcmfb pole is the CMFB's output conductance over the node's capacitance at that frequency, taken from a current injection at vcmfb in a copy of the same deck, so it is an estimate.

| CM loop | before, tt / slow / fast | now, tt / slow / fast |
|---|---|---|
| DC gain (dB) | 29.2 / 28.4 / 30.0 | 41.1 / 41.8 / 40.7 |
| gain at 1 MHz (dB) | 28.2 / 27.4 / 28.9 | 34.4 / 31.9 / 35.8 |
| -3 dB frequency (MHz) | 2.5 / 2.8 / 2.5 | 0.56 / 0.40 / 0.79 |
| crossover, sensitive (MHz) | 76.5 / 73.1 / 79.3 | 53.6 / 51.3 / 55.2 |
| vcmfb pole (MHz) | 89 / 84 / 89 | 335 / 335 / 355 |
| pm_cmfb (deg) | 50.9 / 53.5 / 47.7 | 70.1 / 73.7 / 66.3 |

At 1.08 V and 85 C pm_cmfb is 74.9, 78.5 and 70.8 degrees at tt, slow and fast, and core_cm_swing_hot_low is 6.40, 8.20 and 5.09 mV, against 13.08, 14.66 and 11.56 mV before.

The tails' margin was set by the reference, the loads and the tails together. At ss, 1.08 V and 85 C the tails at the 100 uA overload peak and the loads at the 10 uA sensitive peak share what the supply leaves, and raising vref moves margin from one to the other. With the integrating path vcm sits on vref, about 15 mV lower than before at that point, and the sum of both margins there was 62 mV with the old tails, against the 60 mV that 20 mV for the tails and 40 mV for the loads need. Rs at 17.9 kOhm raises vref by 25 mV at tt, and the tails at L = 3.5 um (Mb and the clamp's MK and MN with them, so every copy of the tail diode keeps its ratio) lower their V_DSAT by about 15 mV when hot. The cells are drawn in the same places, with the tails moved 1.5 um towards the centre so that the cross-quad still abuts.

Figures from `signoff sim signoff/metia.toml headroom` (12 points):

| smallest margin (mV) | before | now | aim |
|---|---|---|---|
| tail_margin | 2.4 (slow, 1.08 V, -40 C) | 23.9 (slow, 1.08 V, -40 C) | 20 |
| load_peak_margin | 46.9 (slow, 1.08 V, 85 C) | 40.6 (slow, 1.08 V, 85 C) | 40 |
| load_rest_margin | 111.7 (slow, 1.08 V, 85 C) | 105.6 (slow, 1.08 V, 85 C) | 50 |

The costs are power, 4.15 mW at tt against 3.12 mW (6.21 mW at fast), the core's bias diode at fast, 313 mV against 327 mV and a floor of 300 mV, and THD at slow, 0.85 % against 0.75 % in the last whole run before the change. The load peak margin at ss, 1.08 V, 85 C is only 0.6 mV above its aim, so any further rise of vref there has to come from the loads.

The transimpedance windows were left where they are. Over tt, slow, fast and the rows at 1.08 V and 85 C the overload Z runs from 64.67 to 67.47 dBOhm, 0.65 dB above the window's floor and 0.55 dB under its top, and the sensitive Z from 84.90 to 87.35 dBOhm, 0.88 and 0.67 dB inside. Equal margins would need the post amplifier's gain about 0.05 dB lower for the overload range and 0.1 dB lower for the sensitive range. With 100 uA of ambient, though, the sensitive Z at ff, 1.08 V, 85 C is already 0.19 dB under the floor ("Transimpedance with ambient"), and any step down would take it further out, so no trim was made.

Attempts on the way, each on copies of the extracted netlist:
1. The slow path with Mx at 8 um: Mx sank 176 uA with x at its lowest, so the slow OTA saturated and vcm sat 27 mV above vref.
2. M8 at 360 um / 0.8 um with the slow path and Cx at 1.35 pF: pm_cmfb 57.9 degrees at tt, gain at 1 MHz up by only 1 dB. A Cx of 0.5 pF gave 34.2 dB at 1 MHz, but 56.5 degrees.
3. The error amplifier's current doubled with M8 at 720 um / 0.8 um: 62.7 degrees at tt and 58.5 at fast. M8's own gate capacitance had become as large as the loads'. A narrower error pair (192 um) lost 2 degrees and a wider M8 (960 um) moved the overload range's crossover into a phase dip near 30 MHz (58.4 degrees).
4. M8 at L = 0.4 um: 62.4 degrees at fast. With the slow pair at L = 1 um and a 2 um / 1 um mirror, M10 fell into triode at ss, 1.08 V, 85 C (mirror V_SG 0.53 V) and vcm sat 23 to 48 mV under vref at 1.08 V, 85 C. The mirror at 16 um / 2 um fixed it.
5. The reference alone for the tails, with Rs at 16.5, 17.5 and 17.9 kOhm: tail margins of 0.6, 14.3 and 18.2 mV at ss, 1.08 V, 85 C, with load peak margins of 61.2, 45.3 and 40.6 mV.

## Ambient-light rejection

metia_alr (cells/metia_alr.sch) is the ambient-light rejection loop of Phang's thesis, "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.2. An integrating error amplifier senses the DC of the channel's output and steers a current source at the input, so the channel gains a high-pass corner f_HP = Z(0) g_m,int g_m,src / (2 pi C_int) (equation 3.9 there). With alr low, MAP and MAN hold both source gates at vdd and the sources are off. Every locked row is judged that way.

The loop works as follows:
- Each output reaches the error amplifier through nine 200 kOhm rhigh units, and one more unit runs from the tap to vb. The amplifier sees a tenth of outp - outn (alpha = 1/10) at a common mode close to vb, whatever the channel's output common mode.
- The error amplifier is an NMOS pair in weak inversion with NMOS cascodes and a PMOS mirror. Its output gp integrates on CGP, 39.5 pF of MIM to vdd.
- MSP, with its gate on gp, sources current into inp. MSN sources current into inn from gn, the diode node of MDN, a 1/45 copy of it. MNS sinks 17 nA from gn, MPR (a 1/15 copy of MSP) supplies part of it, and MDN takes the rest, so I_n = 0.75 uA - 3 I_p until it reaches zero. The two sources carry about 0.2 uA each at balance at tt (I0) and move in opposite senses. Above about 0.25 uA of net ambient the inn source is off.
- The range pin switches the pair's tail and the n-path sink by ten (MST, MSW). g_m,int therefore follows 1/Z and f_HP stays put, while C_int is not switched. The cascode gate vc sits one V_GS of MK above vb, and MK's current switches with the tail (MSC), so the pair keeps its V_DS in both ranges.
- MB takes the 20 uA of ib_alr, and every other current is a finger copy of it: 1 uA into MPB, 0.25 uA into MNT, 2 uA into the vb diode, 25 nA for the tail.
- A start clamp (MCP, MCN, MKD, MKM, MKS, MKL, MKA) pulls gp down while MSP carries less than about I0 / 20, so the loop does not crawl out of gp = vdd (below).

| item | value | reason |
|---|---|---|
| MSP, MSN | PMOS 45 um / 0.6 um | V_DSAT 0.215 V at 100 uA at ss, 1.08 V, 85 C, where V_SD is 0.304 V. g_m,src at 100 uA low enough for f_HP at ff, 1.32 V, -40 C. L as short as the gate leakage and drain capacitance want (below) |
| MPR, MDN | PMOS 3 um and 1 um / 0.6 um | 1/15 and 1/45 copies: the n path carries 17 nA and moves I_n by three times I_p |
| pair M1, M2 | NMOS 20 um / 4 um | weak inversion at 12.5 nA and 125 nA a side, 0.4 mV sigma |
| cascodes M1C, M2C | NMOS 4 um / 20 um | the lv NMOS alone has a V_A under 2 V in weak inversion |
| mirror M3, M4 | PMOS 8 um / 16 um | V_A of 30 to 100 V at 13 nA |
| CGP | MIM, 10 of 51.3 um x 51.3 um | C_int. A thin-oxide MOS capacitor would leak (below) |
| CGN | MIM, 2 of 40 um x 40 um | filters the n path's mirror noise above about 5 kHz |
| sense string | rhigh 0.5 um / 67.6 um units, 9 + 1 a side | alpha = 1/10 by unit count, 2 MOhm load on each output |
| MCP, MCN | PMOS copies of MPR and MDN | the clamp compares I_p / 15 with the n path's own current, so its threshold follows I0 in both ranges |
| MKD, MKM | NMOS 12 fingers of 1 um / 8 um, and 1 um / 16 um | about 1/24 of MCN's current against MCP: kick falls while I_p is under about I0 / 20. L of 8 um and more, because DIBL at L = 2 um moved the threshold to about I0 / 3 at fast |
| MKS | PMOS 1 um / 2 um, source on gp | the pull-down switch. Once kick is high its V_SG is gp - vdd, so it stays off by 0.15 to 0.35 V at balance and more with ambient |
| MKL | NMOS 2 fingers of nt | limits the pull to about 50 nA. With the error amplifier's share, gp is pulled from vdd with 60 to 130 nA over the corners |
| MKA | PMOS 0.5 um / 2 um | alr low holds kick at vdd, so MKS is off and kick never floats |

The attenuation sets the error amplifier's linear range to about 0.7 V at the output, so a channel held at its 0.65 V limit by a new ambient still drives the integrator at about 3/4 of its slew rate (2 I_D / C_int). f_HP at 100 uA is 3.1 kHz at tt. The spread over corners comes from g_m,src (mobility), the MIM corner and the process dependence of the bias, because Z and g_m,int, which follow R_f and 1/R_B, cancel.

The DC residual at 100 uA has two parts, both of the form I / (alpha g_m1) at the output: the gate current of MSP and MPR, which rises with their V_SG, and the error amplifier's finite gain. C_int sets alpha g_m1 for a given f_HP, so only a larger C_int or a smaller gate area helps. The finite gain falls once gp nears the cascode M2C's source. At ss, 1.08 V, 85 C and 100 uA, gp sits at 0.515 V and d2 at 0.481 V, so M2C has 34 mV of V_DS and the residual reaches 8.7 mV. This floor on gp, not MSP's own V_SD, is what limits V_SG and so the source's V_DSAT at 100 uA. The cascode's gate vc sits one V_GS of MK above vb, so both set that floor. MK at 2 um (was 1 um) lowers vc, and in overload MK takes twice its current instead of ten times (one finger of MPCX instead of nine), because ten times lifted vc past gp's floor. The sensitive residual at 100 uA at ss, 1.08 V, 85 C is now 4.51 mV (8.77 mV before) and the overload residual 2.50 mV (6.80 mV), from the last `signoff run`.

Attempts, with `signoff sim signoff/metia.toml alr_step` at 1.08 V and 85 C:
1. As landed: 8.77 mV at ss and 6.93 mV at ff (sensitive).
2. vb lowered as well (MDB at 20 um): 3.93 mV at ss and 7.47 mV at ff, but the sensitive settling at ss reached 1009.5 us against 990.9 us before. Not kept.
3. vc alone (kept): 4.51 mV at ss and 7.23 mV at ff, settling 989.4 us at ss.

At ff, 1.08 V, 85 C the sensitive residual is 7.23 mV (6.93 mV before the change), over the 6 mV that the own row alr_residual_sens_hot_low asks. There M2 and M2C are saturated, and the residual comes from the gate current of MSP (about 0.16 nA at 100 uA, from a hand operating point of the cell before this change) and of MPR and MCP, which the error amplifier must supply through an input offset. A cascoded source with twice the width (below) gave 9.42 mV there. Less gate area or more alpha g_m1 would help, and both cost f_HP or the noise, so the row stays pending.

The n path lets the loop null offsets of either sign at zero ambient. A positive output offset is nulled to any size. A negative one is nulled only as far as the n source's largest current moves the output, less what the start clamp keeps in MSP. DC sweeps of gp with the loop open at gp, no ambient, give these limits on the sensitive range (overload 16.4 to 22.8 mV without the clamp and 14.8 to 20.5 mV with it):

| corner | largest negative offset nulled, no clamp | with the start clamp |
|---|---|---|
| tt | 19.0 mV | 16.8 mV |
| slow | 16.6 mV | 14.7 mV |
| fast | 25.1 mV | 22.0 mV |
| ss, 1.08 V, 85 C | 22.6 mV | 20.1 mV |
| ff, 1.32 V, -40 C | 13.9 mV | 12.3 mV |

Beyond that the rest is taken up only once ambient arrives. The cold fast case is about 2.7 times the channel's offset sigma (4.59 mV, last `signoff run`).

The bench alr_mismatch runs 30 mismatch samples at tt in the sensitive range. Each starts from the operating point with alr low, raises alr 10 us in, reads the output offset from 9.8 to 10.0 ms, steps the ambient to 50 uA at 10 ms and reads the output again from 11.3 to 11.5 ms. From 9.0 to 9.8 ms no sample moves by more than 0.24 mV (alr_drift_mv), and 25 ms transients of samples 2, 11, 17, 23 and 30 (scratch copies of the bench's decks, no ambient) moved them by at most 0.44 mV more after 10 ms. With the loop on, the output offset is the ALR's own offset, the error pair's and mirror's over alpha, and its sigma is 8.15 mV (row alr_offset, at most 15 mV). Every sample holds its output within 10 mV of its own value without ambient (row alr_hold), from 1.74 mV to 7.04 mV at sample 17. The offsets run from -14.2 to +12.6 mV. With 50 uA of ambient, where the inp source carries the loop, every sample lies 1.7 to 7.0 mV above its output without ambient, so the n path's limit holds none of them off by more than that; the limits in the table above were swept on the cell before its last two changes and were not rerun. The figures are from the last `signoff run` on the extracted core.

### Start

The part starts its loop from gp at vdd. MAP holds gp there while alr is low, and at power-up with alr high CGP carries gp up with vdd. From there MSP carries nothing until gp is within about 0.1 V of its balance point, which lies 0.15 to 0.35 V below vdd (most at slow), and the error amplifier sees only the n source's largest current, 14 to 25 mV at the output, or 1.4 to 2.5 mV at its input. It moves gp at about 15 V/s at slow in the sensitive range (0.6 nA into 43 pF) and ten times faster in overload. The loop has one state. Open-loop sweeps of gp with no ambient, with and without the clamp, show a current that pushes gp towards its balance point from every voltage between 0.2 V and vdd, at the five corners of the table above. So the slow start is a crawl through a dead zone, not a second equilibrium.

Without the clamp, a transient from alr rising at slow reaches 10 mV of the output without ambient after 20.1 ms and 5 mV after 22.4 ms (sensitive range, scratch deck on the netlist before the change). The quasi-static estimate from the open-loop sweep, t = C_int dV / I(V) summed from vdd, agrees within 3 % there. On the cell as merged it gives 7.2 ms at tt, 1.2 ms at fast, 6.6 ms at ss, 1.08 V, 85 C and 7.5 ms at ff, 1.32 V, -40 C (0.3 to 2.3 ms in overload).

The clamp compares MCP's copy of I_p / 15 with MCN's copy of the n path's diode current. While I_p is under about I0 / 20, kick is low and MKS pulls gp down with MKL's current. At slow the clamp lets go about 0.4 ms after alr rises. The loop then closes the last 12 to 22 mV at its own pace. The bench alr_step now raises alr 10 us into its run, from the operating point with alr low, and prints the start as the time until the output stays within 10 mV of its value without ambient:

| start after alr rises (us) | tt | slow | fast | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|---|---|
| sensitive | 1803 | 2346 | 1193 | 3150 | 167 |
| overload | 416 | 601 | 263 | 585 | 255 |

The first three columns are the last `signoff run`, the other two `make crossings` (crossings slow_hot_low and fast_cold_high). The longest start of the twelve crossings is that at ss, 1.08 V, 85 C.

At ff, 1.32 V, -40 C the clamp lets go only 2.3 mV outside the band, hence the short figure. Rows alr_start_sens and alr_start_over hold the start at 5 ms or less, so that the ambient step 8 ms after alr rises meets a loop that has started. The output before the step is within 1.9 mV of its value without ambient at every corner above.

### Results

Figures from the last `signoff run signoff/metia.toml` on the netlist that sign-off simulates (extracted core, the other blocks from their schematics), and for the two crossings from `make crossings` (doc/records/crossings.txt), which runs alr_step there.
Start, settling and residuals are read against the output without ambient and with alr low, taken from a short run before each long one (DR22).

| row (limit) | tt | slow | fast | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|---|---|
| alr_settle_sens, 0 to 50 uA (at most 1000 us) | 685 | 886 | 504 | 989 | 493 |
| alr_settle_over (at most 1000 us) | 283 | 314 | 246 | 407 | 188 |
| alr_start_sens (at most 5000 us) | 1803 | 2346 | 1193 | 3150 | 167 |
| alr_start_over (at most 5000 us) | 416 | 601 | 263 | 585 | 255 |
| alr_residual_sens, 100 uA (within 10 mV) | 3.05 | 1.88 | 6.52 | 4.51 | 2.71 |
| alr_residual_over (within 10 mV) | 1.35 | 1.17 | 1.51 | 2.50 | 1.02 |
| alr_fhp_sens, largest of 10, 50, 100 uA (at most 4.8 kHz) | 3.07 | 2.67 | 4.01 | not run | not run |
| alr_fhp_over (at most 4.8 kHz) | 3.11 | 2.90 | 3.41 | not run | not run |
| alr_pm_sens, 100 uA (at least 60 deg) | 88.5 | 88.5 | 88.5 | not run | not run |
| alr_pm_over (at least 60 deg) | 89.7 | 89.6 | 89.9 | not run | not run |
| alr_noise, on over off, no ambient (at most 1.05) | 1.033 | 1.034 | 1.040 | not run | not run |
| alr_noise_ambient, 50 uA (at most 25 nA) | 35.4 (missed) | 32.8 (missed) | 38.6 (missed) | not run | not run |
| alr_power (at most 0.15 mW) | 0.035 | 0.022 | 0.052 | 0.033 | 0.034 |

The sensitive settling at ss, 1.08 V, 85 C keeps 11 us of margin. The sensitive residual there is 4.51 mV against the own row's 6 mV. At ff, 1.08 V, 85 C it is 7.23 mV and at sf, 1.08 V, 85 C 6.30 mV, both over 6 mV and pending. Before this revision f_HP at ff, 1.32 V, -40 C was 4.49 and 4.67 kHz, and it has not been run there since.

With the ALR in place and alr low, the ac bench at tt gives 79.39 and 94.61 MHz (sensitive, overload) against 79.20 and 94.25 MHz with the cell as merged, because the narrower sources put less drain capacitance on the inputs. Z and the step are unchanged, the pulse error stays at 0.331 dB, and the pulse bench's headroom figures move by under 0.1 mV.

Headroom of the inp source at 100 uA, ss, 1.08 V, 85 C, from an operating point of the channel: V_SD 0.304 V against a V_DSAT of 0.215 V (89 mV of margin, 40 mV required). Its output resistance there is 38.7 kOhm, about three times R_f of the sensitive range, short of the 10 R_f that the plan asks.

### Transimpedance with ambient

The alr_fhp bench also reads Z at 1 MHz with alr high at 10, 50 and 100 uA of ambient, and with alr low and no ambient, in both ranges. With 100 uA the sensitive Z falls by 0.90, 1.38 and 0.60 dB at tt, slow and fast and by 1.34, 1.66 and 1.07 dB at 1.08 V and 85 C, so at ff, 1.08 V, 85 C it reaches 83.83 dBOhm, under the window's 84.02. The overload range loses at most 0.46 dB. These are the rows zt_sens_ambient_* and zt_over_ambient_*, from the last `signoff run`.

The loss is the source's own output conductance at inp, not the loop: a run with gp held by an ideal source at its operating point loses the same, flat from 10 kHz to 1 MHz. A current drawn from inp alone is half a common-mode current, and the input common mode sees about R_f / 2 to the held output common mode, so a conductance on one input turns part of that common mode into a differential error. The half-circuit estimate g R_f / (1 + a) gives only about 0.1 dB at 68 kOhm, while a 68 kOhm shunt at inp costs 0.76 dB at tt (0.055 dB per uS) and the same shunt on inn raises Z by 0.66 dB. The source's r_o at 100 uA and 1 MHz is 66.6 kOhm at tt, 61.6 kOhm at ss, 1.2 V, 27 C and 38.2 kOhm at ss, 1.08 V, 85 C (channel with the loop on, hand deck on the netlist before the CM loop change). 0.1 dB needs about 0.7 MOhm.

Attempts, each on metia_alr alone with the channel as it was before the CM loop change (`signoff sim` of alr_fhp, alr_step and alr_noise at tt, slow and fast and at 1.08 V, 85 C):
1. A supply-side cascode: MSP runs from a node xp that a wide PMOS (MTP, 400 um / 0.5 um) feeds from vdd, with a slow local loop holding xp about 0.11 V below vdd, so that above a few tens of kHz MTP is a fixed source that MSP cascodes. A drain-side cascode needs the same headroom, and the ALR's loop break (metia/loop_break.py) opens the loop at the one PMOS with its drain on inp and its gate on gp, so it would have to find the source through the cascode. It was not tried. With the n path also on xp, Z fell by 0.14, 0.29 and 0.08 dB at tt, slow and fast and 0.55 dB at ss, 1.08 V, 85 C, but xp and gn ran a 1.4 ms relaxation in overload (start 7.8 ms), and below the local loop's crossover MSP near V_DSAT left a 3 dB shelf at 10 kHz that the f_HP post read as a 10.5 kHz corner.
2. The n path back on vdd: the relaxation was gone, but Z fell by 0.59 dB at ss, 1.08 V, 85 C.
3. A drop of about 0.11 V on xp and C_int at 47.4 pF: 0.17, 0.35 and 0.09 dB at tt, slow and fast, 0.56 dB at ss, 1.08 V, 85 C, with r_o of 335 kOhm at tt and 114 kOhm at ss, 1.08 V, 85 C. MTP's channel noise reaches inp through MSP above the local loop's crossover, so alr_noise_ambient rose from 35.4 to 61.6 nA at tt, the residual at ff, 1.08 V, 85 C reached 9.42 mV, and the sensitive start at ss, 1.08 V, 85 C took 5.7 ms. Not kept.

A longer MSP was swept alone: r_o grows about as L^0.6, so four times the length gives 2.5 times r_o for ten times the gate current (0.52 nA at 100 uA), which breaks the residual. At ss, 1.08 V, 85 C the 0.30 V left above inp cannot hold MSP at its V_DSAT (about 0.18 V) and give a cascode device the 0.15 V it needs for a high r_o, so the rows stay pending with the last run's figures. More headroom would come from a lower input common mode at low supply, which the core's tails cannot give.

### Failures met on the way

- A thin-oxide MOS capacitor for C_int leaked 160 nA (4000 um2, gate at 0.8 V, tt), ten times the error amplifier's current. A thick-oxide NMOS loses half its capacitance at the 0.5 V that gp reaches at 100 uA and low supply, and an accumulation-mode PMOS gives only half its oxide capacitance even 0.9 V above its well. Fix: MIM.
- With 200 um / 2 um sources the gate current of MSP rose by 0.6 nA from no ambient to 100 uA, which needs 14 to 18 mV at the output. Fix: 60 um / 0.6 um, same W/L, and small copies in the n path. The residual fell to 2.9 mV at tt and 5.7 mV at fast.
- The first bias chain took its ratios from devices of different widths (down to 0.25 um) and left the standing current at 0.09 uA at slow against 0.5 uA planned. Fix: every copy is a number of equal fingers.
- C_int switched by ten with the range pin through a PMOS in series with 90 % of it. A 10 um / 0.13 um switch leaked enough at ff and 85 C to keep the capacitor connected (overload f_HP 0.5 kHz), and a narrow one put its channel noise on gp through the capacitor, 29 nA of input noise at 50 uA of ambient. Fix: g_m,int is switched instead, by the tail.
- With the tail switched by ten and a fixed cascode bias, the cascodes left weak inversion in overload and the pair fell to 20 mV of V_DS (residual 17 mV). Fix: vc from MK stacked on vb, with MK's current switched with the tail.
- The bias chain's first mirror (L = 2 um) followed the supply through DIBL, so g_m,int was 60 % higher at ff, 1.32 V, -40 C than at slow and f_HP there reached 5.5 kHz. Fix: MB and MN0 at L = 8 um, 4.5 kHz on the scratch deck.
- With a standing current of 0.6 uA each, the noise with the ALR on and no ambient was 7.9 % over the ALR-off figure at tt. The kit's PSP model gives the sources, besides their shot noise, about 2.2 nA each of gate noise over the band. Fix: the standing current lowered to about 0.2 uA, 3.2 % at tt and 4.0 % at fast. A step back to 0.24 uA had given 4.95 % at fast.
- The step bench first read the output without ambient with the loop already on. The planted fault (inputs swapped) then started from an operating point latched at -537 mV, the output moved by 1.3 mV with ambient and the residual rows passed. Fix: the reference is a short run with alr low before each long run.
- The first n path moved I_n by exactly -I_p, which nulls negative offsets only down to -2 I0 Z, -7.6 mV in the sensitive range, less than twice the channel's offset sigma. Fix: MDN at 1/45 against MPR at 1/15, so I_n moves by -3 I_p. With the sink cut from 25 to 17 nA the standing current stays near its value, and the zero-ambient noise went to 3.7 % at tt and 4.4 % at fast.
- The step post first let its settling window run to the second ambient edge, whose first nanoseconds already move the output, and read 1200 us. Fix: each window stops 2 % of its length short of the next edge.
- On the reworked core, alr_settle_sens read 1175.6 us at slow and res50_sens_mv 539 mV. The operating point with the loop on failed gmin and source stepping, and ngspice started the transient from a state of its own, with gp at 1.048 V, MSP off and the output 16.7 mV off. The loop was still crawling through the dead zone when the ambient came 0.4 ms later. From the settled state the same cell settles in 824 us (scratch transient with 24 ms of wait). Fix: the start clamp, and the bench raises alr from the operating point with alr low and brings the ambient 8 ms later. The planted fault now fails alr_residual_sens by 657, 540 and 732 mV at tt, slow and fast (`signoff sim` of alr_step on a patched copy), and every start and settling row with it.
- The first clamp switched an NMOS on gp. Off at V_GS = 0, it leaked 7 nA into gp at ff and 85 C, and the open-loop sweep there balanced with the output 116 mV off. Fix: MKS is a PMOS with its source on gp.
- With the comparator mirror at L = 2 um, DIBL at ff and 85 C raised MKM's current fourfold once kick rose, and the clamp let go only at about I0 / 3, which cost 40 % of the negative offset range at fast. Fix: L = 8 um, and MKM at 16 um for a threshold near I0 / 20.
- An NMOS enable on alr between MKS and MKL ran as a source follower over the limiter. When MKS let go, both transients stopped with a timestep too small (at fast in overload, 32 us after alr rose, and at slow in the sensitive range). A 2 fF wire load on each clamp node moved the failure but did not remove it. Fix: the enable is gone, and alr low holds kick at vdd through MKA instead.
- On the reworked core, f_HP at ff, 1.32 V, -40 C was 5.02 and 5.25 kHz with 60 um sources, against 4.8 kHz. Cause: g_m,src at 100 uA is highest there (high mobility, cold), and C_int and g_m,int cannot come down without slowing the settling at ss, 1.08 V, 85 C, which had 91 us of margin. Fix: sources of 45 um / 0.6 um (copies at 3 um and 1 um), 11 % less g_m at 100 uA: 4.49 and 4.67 kHz there, at the cost of settling and residual margin at ss, 1.08 V, 85 C (909 to 984 us, 5.7 to 8.7 mV).
- After the clamp and the 45 um sources, the first operating point of alr_fhp at slow (sensitive, 10 uA) failed, and the AC of the transient state that ngspice fell back to showed no high-pass, so the post script failed the bench. Fix: the deck gives Newton 400 iterations (itl1) before gmin stepping.

### Operating point of the noise bench

- With the clamp merged, the ALR-on operating point of the noise bench at slow failed gmin and source stepping, and ngspice's transient fallback left gp at 1.05 V with both sources off. The ratio of noise with the ALR on to noise with it off then read 1.000 and passed without judging the ALR. Fix: a .nodeset of gp at 0.65 V inside the loop's range. The operating point now converges directly at gp = 0.73 V with both sources carrying their standing current, and the ratio reads 1.035 at slow (1.034 at tt, 1.041 at fast). No other bench of the run fell back to a transient operating point.

### Noise with 50 uA of ambient

The row alr_noise_ambient is unmet. Designs run at tt:
1. C_int switched through a PMOS (above): 47.6 nA. The switch gave 29 nA of it, MSP 30 nA (25 nA white, 13 nA gate noise, 10 nA flicker) and the error amplifier 17 nA.
2. Sources of 60 um / 0.6 um, as merged: 36.7 nA on the previous core. On the reworked core the breakdown is 36.8 nA in all: MSP 30.2 nA (25.2 nA white, 13.5 nA induced gate noise, 9.5 nA flicker), the error amplifier 14.3 nA (M3, M4, M1 and M2, almost all of it below 10 kHz) and the channel 14.5 nA.
3. Sources of 120 um / 1.2 um, four times the gate area, against flicker and gate noise: 36.1 nA, with the residual at fast rising to 13 mV. Not kept.
4. Sources of 30 um / 0.6 um, for V_DSAT of about 0.245 V at 100 uA, ss, 1.08 V, 85 C (device sweep) with the 0.30 V of V_SD that the reworked core leaves: 33.5 nA, and f_HP at ff, 1.32 V, -40 C fell to 3.79 and 3.91 kHz. But gp then falls to about 0.48 V at 100 uA, ss, 1.08 V, 85 C, past the cascode's floor, and the residual there reached 18.6 mV (sensitive) and 14.3 mV (overload), with 1138 us of sensitive settling. At slow the settling was 994 us and the residual 6.9 mV. Not kept.
5. Sources of 45 um / 0.6 um, kept for f_HP: 35.4 nA at tt, 32.8 nA at slow and 38.5 nA at fast.
6. The cascoded source of "Transimpedance with ambient", attempt 3, with 1 kOhm of rppd from vdd to MTP's source: 43.6 nA at tt (61.6 nA without the resistor), and Z with 100 uA fell by 0.51 dB at tt and 1.04 dB at tt, 1.08 V, 85 C, because the 0.1 V drop pushed MTP towards triode. Degenerating MSP itself would change only its noise below the local loop's crossover, because MTP's noise is what reaches inp at MHz. Not kept.

The source's white noise at 50 uA is close to full shot noise, about 25 nA over 1 kHz to 50 MHz, and with the channel's own 14.5 nA that alone gives 29 nA. Meeting 25 nA needs the source's noise under about 15 nA, a g_m at 50 uA three times lower, which neither MSP's V_SD nor gp's floor allows. A source of current I with a drop V across its degeneration has a noise current of at least about 4kT I / V, so 25 nA over 50 MHz at 50 uA needs at least 66 mV of drop (132 mV at 100 uA). Beside MSP's 0.18 V of V_DSAT that does not fit in the 0.30 V left at ss, 1.08 V, 85 C, and it would move gp down by the same amount, past the cascode's floor. Note also that .noise refers the output noise to the photodiode through the channel's transfer, which the loop lowers below f_HP, so the error amplifier's and the post amplifier's noise between 1 and 10 kHz appear magnified.

### Not done

- alr_stab, alr_fhp and alr_noise were not run at the crossings. `make crossings` runs alr_step there.

### Stretch bandwidth

The sensitive bandwidth stays a stretch miss. The attempts, each on the extracted core with `signoff run`:
1. The drawn core before this revision: 78.8, 80.3 and 78.7 MHz at tt, slow and fast.
2. Loads of 320 um / 0.8 um with the new reference: 80.3, 80.0 and 81.4 MHz, met at every corner, because the loads' lower V_DSAT raised the sensitive loop gain more than their capacitance cost.
3. With metia_alr's sources on both inputs (drain capacitance about 0.1 pF each), 77.7 to 79.3 MHz with 60 um sources, and 79.4, 79.1 and 80.5 MHz with the 45 um sources kept.
4. With metia_clamp's 70 to 74 fF on each input as well (signoff run of 2026-12-22): 77.2, 77.0 and 78.3 MHz.

The figure as built is 76.9 MHz at slow (last `signoff run`, with the CM loop's integrating path and the tails at 3.5 um); the best reached with every block in the channel was 79.1 MHz at slow, before the clamp. A smaller source would cost the ALR's residual at ss, 1.08 V, 85 C. The CMFB margin, which held the core's loop gain back (47.8 degrees at fast), is now 66.3 degrees, so more core loop gain is the next attempt. It was not made.

## Crossings

`make crossings` (doc/records/crossings.txt) runs the startup, idle, ac, stab, thd, pulse, clamp and alr_step benches at twelve crossings beyond the sign-off corners, on the netlist that signoff simulates (the extracted core): ss, ff, tt, sf and fs each at 1.08 V with 85 C and at 1.32 V with -40 C, and ss and ff with the passives at the other extreme. Every row that holds there is met except these, which stand in signoff/pending:
- ff, 1.32 V, 85 C with res and cap wcs: the core's bias diode reads 286.9 mV against the 300 mV floor of its own window, with the bias running (299.3 mV before the tails' diode went to L = 3.5 um). The window exists to catch a dead bias.
- ff, 1.32 V, -40 C with res and cap bcs: the start-up branch carries 0.115 uA against 0.1 uA once running. This crossing was first run in this revision.
- ff and sf at 1.08 V, 85 C: the ALR's sensitive residual, 7.23 and 6.30 mV against the own row's 6 mV (section "Ambient-light rejection").

The CMFB margin is at least 64.1 degrees at the crossings (ff, 1.32 V, -40 C), the core's CM swing at most 8.2 mV (ss, 1.08 V, 85 C), and the clamp holds at least 0.925 of full scale in overload (ff, 1.32 V, 85 C, wcs). The pulse error is highest at ss, 1.32 V, -40 C, 1.81 dB against 2 dB.

The first drawn channel, run on the schematic, also missed the CM swing at ff, 1.08 V, 85 C (40.3 mV), which the reworked core and then the CM loop's integrating path brought down.

## Overload full scale

`make compression` (doc/records/compression.txt) sweeps the peak of a unipolar pulse in both ranges up to 2 mA on the channel with the extracted core, the ALR (off) and the clamp, at tt, slow and fast. Each run compares the swept pulse with a reference pulse of the same run (10 uA in the overload range, 1 uA in the sensitive range). No run reverses the output up to 2 mA.

| range | tt | slow | fast |
|---|---|---|---|
| sensitive, 1 dB point (uA) | 27.2 | 21.4 | 28.4 |
| overload, 1 dB point (uA) | 222.4 | 185.7 | 226.9 |
| overload, compression at 2 mA (dB) | 19.7 | 21.0 | 19.2 |
| sensitive, compression at 2 mA (dB) | 36.1 | 38.7 | |

In the sensitive range the output saturates first and the clamp trips at about twice the full scale, so the clamp does not set it. In the overload range the clamp sets it: a record of the reworked core without the clamp gave 277.4, 201.4 and 350.2 uA. The clamp bench takes its full-scale pulses at 21 and 190 uA, the lowest 1 dB points of the clamp's first records. The slow overload point has since moved to 185.7 uA, so the 190 uA pulse is a little beyond it, which makes the hold ratio's denominator larger and the row stricter.

Without the clamp the output folds back above the full scale. In the record without it, the swept pulse drove outp - outn to the opposite sign of the reference from 700 uA at tt, 400 uA at slow and 1 mA at fast in the overload range, and from 1 mA at tt and 500 uA at slow in the sensitive range. The photocurrent reaches inp through R_f from outp, and outp has only its PMOS load (0.33 mA at tt) as a source. Once the photocurrent and the shunt load's current take the whole load current, M1 turns off, the loop opens and the output collapses. A DC sweep of a scratch copy of the core deck at tt on the first drawn core, with the pair's fingers probed, showed M1's current falling from 329 uA at no photocurrent to 23 uA at 300 uA and 0.4 uA at 350 uA, while inp fell from 0.81 V to 0.12 V and then below ground.

## Overload clamp

metia_clamp (cells/metia_clamp.sch) sits on inp and inn beside the core. It sources current from vdd into inp through an NMOS follower, MC, once inp falls to a trip level, and an integrating loop holds inp at that level, so the core never carries much more than its full scale and the output saturates instead of folding.

| cell port | connection |
|---|---|
| vdd, vss | supply |
| inp | core input and photodiode; the clamp sources current into it |
| inn | dummy input; the matched dummy devices present the same capacitance |
| vcm | the core's shunt-load centre node, gates only |
| ib | ib_core, the gate of the core's tail diode |

### Operation

- Two sense devices have their sources on inp and their drains on the node sense. MS1 has its gate on vcm and trips when inp has fallen one V_GS below vcm. MS2 has its gate on floor, one V_GS of its replica MR above the diode ML, and trips when inp reaches level, the drain of ML. The clamp trips at the higher of the two levels.
- MD and MM mirror the sense current eight times into drive, against MK to vss (13 uA at tt). Below the trip MK holds drive at rest. Above it drive rises until MC carries the photocurrent that the core cannot. drive integrates the difference, so in a steady overload inp sits at the trip within a few millivolts.
- MH, a follower from floor, holds drive at 0.40 to 0.49 V at rest, so MC needs about 0.5 V of swing to conduct instead of 0.9 V.
- CK couples a fast fall of inp into sense and starts the mirror before the senses conduct. A 100 uA pulse moves sense by less than MD's threshold, so it adds no current to the benches' in-range signals.
- MC is a follower, so it stops conducting once the photocurrent ends and inp rises above drive less one threshold. drive then falls back through MK, and the output's recovery does not wait for it.
- The dummies on inn (MS1D and MS2D wired as capacitors, MCD held off from level, CKD into a copy of the sense node) match the capacitance at inp within 1.5 fF and never conduct.

Each trip level follows a different reference, on purpose. The 100 uA peak of the thd and pulse benches sits 0.16 to 0.19 V below vcm at every corner, so the clamp's current there depends on the trip relative to vcm. The room below the trip for a fast edge, before inp reaches 0.1 V, is absolute, and vcm less one V_GS is lowest at ss and -40 C, where it was 0.34 V. MS1 alone either leaked at the peak at fast or let inp fall below 0.1 V at slow. MS2 puts an absolute floor under the trip, so the cold corners trip at level and the hot corners follow vcm.

The clamp draws ib from ib_core rather than a new output of metia_bias. It needs only two sinks, MK and MN, whose currents set the trip current and the level chain, not a voltage, and both copy the core's tail diode at its length of 3.5 um. A new 20 uA bias output would cost more current than the whole clamp. ib_core already carries the gates of the core's 480 um tails, so the clamp's gates add a few per cent to it, and MK's drain, which swings by 0.6 V in an overload, reaches it through about 4 fF of overlap, a fraction of a millivolt.

| device | size | reason |
|---|---|---|
| MS1 | 1 um / 4 um | trips at MK/8 (1.6 uA at tt) one V_GS below vcm; W/L of 1/4 keeps it at 25 nA at the 100 uA peak at fast |
| MS2, MR | 2 um / 1 um | MR replicates MS2 at the chain current, so MS2 trips at level |
| ML | 2 um / 1.5 um | level of 0.31 to 0.38 V over the corners, the lowest trip |
| MD, MM | 1 um and 8 um / 0.13 um | mirror of 8; short L keeps the sense node small |
| MK | 12.8 um / 3.5 um | 8 to 19 uA over the corners: the trip current, and the discharge of drive |
| MH | 40 um / 0.5 um | holds drive at rest one V_GS under floor |
| MC | 88 um / 0.13 um | 2 mA at V_GS of 0.51 to 0.68 V with inp at 0.35 to 0.44 V |
| CK | cap_cmim 5.2 um x 5.2 um, 41 fF | edge kick into sense |
| MN, MP1, MP2 | 3.2 um / 3.5 um; 4 um / 2 um | 1.6 to 4.5 uA for the level chain, 0.29 V of V_SD for MP2 at 1.08 V, -40 C |
| CF | cap_cmim 12 um x 12 um, 218 fF | holds floor against the gate charge of MS2 and MH |

DC operating points of the clamp alone (bias block, a copy of the core's tail diode, vcm held at each corner's rest level), with inp swept:

| corner | vcm (V) | level (V) | inp at 100 uA of clamp current (V) | inp at 2 mA (V) | drive at 2 mA (V) |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 0.738 | 0.376 | 0.365 | 0.348 | 1.03 |
| tt, 1.2 V, 27 C | 0.808 | 0.337 | 0.395 | 0.385 | 0.98 |
| ff, 1.32 V, 85 C | 0.878 | 0.308 | 0.450 | 0.437 | 0.94 |
| ss, 1.08 V, 85 C | 0.835 | 0.370 | 0.400 | 0.374 | 1.00 |
| ff, 1.32 V, -40 C | 0.727 | 0.309 | 0.370 | 0.363 | 0.93 |

### Benches

`clamp` (benches/clamp.sp) draws, from a supply ramp and in each range, pulses of 20 ns and of 1 us at full scale, at a middle peak (200 uA sensitive, 600 uA overload) and at 2 mA, all with 10 ns edges, the edges of the project's other pulse benches, and widths taken at half height. The post script metia/post/clamp.py prints, for each range:
- ratio, the lowest output over the second half of each larger pulse divided by the mean output of the full-scale pulse of the same width over the same window. A reversed output reads negative, so the row at 0.8 also checks the sign.
- inp_min, the lowest voltage of inp from the first pulse on.
- recovery, the time from the falling half-height point of the 2 mA, 20 ns pulse until the output stays within 10 mV of its level before the pulse. If the output has not settled when the next pulse begins, the script fails.

One run covers both ranges and costs 74 to 100 CPU-seconds a corner on one thread. `clamp_probe` (benches/clamp_probe.sp) wires the blocks as metia_channel does, but reaches the clamp's inputs through zero-volt sources. Its operating points give the clamp's current at rest and at 100 uA in the overload range, and its AC run the clamp's capacitance on each input at 50 MHz. It costs about 5 CPU-seconds a corner.

### Results

Rows from `signoff run signoff/metia.toml` on the channel with the reworked core, the ALR and the clamp (extracted core), with the full-scale pulses at 21 uA (sensitive) and 190 uA (overload). The leakage row is run at 85 C.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| clamp_hold_sens | at least 0.8 | 1.57 | 1.22 | 1.88 |
| clamp_hold_over | at least 0.8 | 1.05 | 0.97 | 1.13 |
| clamp_inp_sens (V) | at least 0.1 | 0.146 | 0.139 | 0.183 |
| clamp_inp_over (V) | at least 0.1 | 0.180 | 0.165 | 0.218 |
| clamp_recovery_sens (ns) | at most 150 | 17.5 | 15.1 | 16.4 |
| clamp_recovery_over (ns) | at most 150 | 11.2 | 11.4 | 10.5 |
| clamp_peak_current (uA) | at most 1 | 0.007 | 0.005 | 0.040 |
| clamp_leakage at 85 C (nA) | at most 10 | 0.093 | 0.043 | 0.29 |
| clamp_capacitance (fF) | at most 80 | 71.8 | 73.7 | 70.2 |

The first cut was run with `signoff sim` on the channel before the core's rework and the ALR, and also at ss, 1.08 V, 85 C (hold 1.42 and 1.09, inp 0.140 and 0.174 V, recovery 21.8 and 12.1 ns) and at ff, 1.32 V, -40 C (1.51 and 1.22, 0.153 and 0.182 V, 16.1 and 10.4 ns); those crossings have not been rerun on the merged channel. With the clamp in place the locked rows hold (README). It costs the sensitive bandwidth about 2.2 MHz (79.4 to 77.2 MHz at tt), THD moves by at most 0.013 % and the pulse error by at most 0.004 dB.

### Failures met on the way

- A follower on inp with a fixed gate cannot do the job alone. From 0.1 uA at the 100 uA peak to 2 mA before the fold at slow, the gate of an 80 um device had a window of 55 mV, and its place moved with V_T by 0.25 V between slow and fast. An integrating loop around the follower removes the need for its own slope.
- The first integrating clamp tripped on vcm alone and started drive from 0 V. It held a 1 us, 2 mA pulse at 435 mV at slow, but a 2 mA pulse with 2 ns edges took inp to -0.48 V there: the trip sat 0.40 V below vcm (inp at 0.34 V) and the loop needed about 1 ns while inp fell at 0.9 V/ns. MH (drive held near MC's threshold), CK and MS2's floor are the fix.
- A standing current in MD, meant to pre-bias the sense node, pulled that node below inp at 1.08 V and 85 C, where vcm is 0.835 V, so MS1 conducted backwards and drew current out of inp at rest: 6 nA with 1 uA in MD and 90 nA with 4 uA. The sense node now rests near vdd, and CK moves it on a fast edge.
- A replica of the loop that held drive at an armed level, with MC already conducting a little at the trip, failed over corners. To hold inp above 0.15 V on the edge, slow needed at least 40 uA of armed current at the trip, while fast could take at most 1.2 uA before MC leaked 0.1 uA at the 100 uA peak.
- With MS1 at 2 um / 2 um and ML at 1 um / 1.5 um, the clamp carried 80 nA at the 100 uA peak at fast and 97 nA at ss, 1.08 V, 85 C. THD at fast rose from 0.274 to 0.305 %, and at ss, 1.08 V, 85 C with typical passives it fell from 0.842 to 0.807 % (scratch runs with and without the clamp). MS1 at 1 um / 4 um and ML at 2 um / 1.5 um bring both currents to 25 nA and 18 nA and THD within 0.01 % of its value without the clamp. The cost is a lower trip at slow, and inp_min at slow fell from 0.179 to 0.138 V in the sensitive range.
- MC at 100 um with CK put 79 fF on inp at slow, against 80 fF. At 88 um the cell has 73.5 fF.
- The post script first took the pulses' edges from find_pulses, which places the half-height points of a 20 ns pulse with 10 ns edges about 1 ns outside, because it takes the median of the pulse as its plateau. The judged window then reached into the falling edge. The script now finds each edge against the pulse's own peak.

### Limits

- Edges faster than 10 ns take inp lower than the loop can follow at slow. `make clamp-edges` (doc/records/clamp_edges.txt) gives 0.033 V (sensitive) and 0.053 V (overload) at 2 ns edges and 0.096 and 0.119 V at 5 ns edges, with hold and recovery still met. A faster path would need a static clamp whose gate tracks V_T within about 20 mV, which we did not find with the kit's devices and no reference voltage.
- The leakage row was run at 85 C at tt, slow and fast. The sf and fs corners, mismatch and the crossings of `make crossings` have not been run with the clamp.
- If the core's operating point lowers vcm at cold corners by more than about 70 mV, level would come within 0.1 V of the 100 uA peak there and should move with it.

## Model

metia/model.py describes the core as a shunt-feedback two-port and each later stage as a gain with one pole. The bench `model` (metia/model_bench.py) runs the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at each corner: the core with its bias, CMFB, photodiode, dummy and the post amplifier as load; the post amplifier alone with followers as load, driven through the core's output resistance from the core run; the followers alone with 0.5 pF, driven through the post amplifier's. The core's Y matrix, from an input drive and an output drive, gives the parameters directly: y12 = -(1/R_f + s C_f), y21 - y12 = g_m, y11 + y12 = s C_in and y22 + y12 = 1/R_o + s C_out, with conductances at 100 kHz and capacitances at 10 MHz. Because each stage's transfer is measured from its own input pins with its real load, the product of the three is exact for a unilateral chain, and the lumped fit is what the model gives up. In a scratch run of the core deck on the extracted netlist at tt, the parameters read at each sweep point held within 1 % up to 50 MHz (R_f drifted by 0.9 % at 52 MHz with the distributed capacitance of its string).

| figure (last signoff run) | tt | slow | fast |
|---|---|---|---|
| model.zt_err_db, worst of 1 and 50 MHz, both ranges (dB) | 0.091 | 0.113 | 0.069 |
| model bandwidth, sensitive / overload (MHz) | 80.0 / 101.6 | 81.3 / 94.5 | 79.9 / 109.7 |
| ac bench bandwidth, sensitive / overload (MHz) | 78.8 / 97.5 | 80.3 / 90.5 | 78.7 / 105.7 |
| model noise, sensitive, 1 kHz to 50 MHz (nA rms) | 14.34 | 12.18 | 16.34 |
| noise bench (nA rms) | 14.45 | 12.26 | 16.47 |
| model offset sigma, sensitive (mV) | 3.41 | 3.46 | 3.34 |
| model overload full scale (uA) | 277 | 207 | 252 |
| make compression, transistors (uA) | 282.4 | 203.5 | 310.0 |

- The model's errors are largest at 50 MHz and of one sign: it rolls off slightly later than the transistors, so its bandwidths read 1 to 4 % high. The capacitances are read at 10 MHz; reading them nearer the band edge was not tried.
- Noise is fitted per block: flicker, white and the pair's voltage noise times |1/R_f + j w (C_in + C_f)| for the core, flicker and white for the stages, each referred to the channel's input through the gain before it. The post amplifier's flicker noise sets the density below 10 kHz.
- Offset uses the kit's Pelgrom figures for sg13_lv devices (delvto and factuo at 1 um^2) and rppd's sheet resistance figure, assumed to scale with the square root of the area like the MOS figures, with each device's g_m and I_D from the block runs. The model gives 3.41 mV against 4.04 mV from the 30-sample mismatch run; a sigma from 30 samples is itself uncertain by about 13 %. At tt the largest term is the post amplifier's pair (57.6/0.18 um, 3.0 mV at the output), then the core's pair (1.2 mV) and the post amplifier's load resistors (0.7 mV).
- The compression law is Rapp's, y = g x / (1 + (g x / y_sat)^(2p))^(1/(2p)), fitted to each block's DC transfer from its operating point up to its largest output. It agrees with the record within 2 % at tt and slow and reads 19 % low at fast, where the core's DC transfer first expands by 3 % (1057 to 1092 Ohm at 360 uA) and so offsets part of the post amplifier's compression. A law with an added even-order term (1 + e x^2) brought fast to 322.8 uA but moved tt and slow to 294.9 and 218.4 uA, 4 to 7 % above the record, so the three-parameter law was kept. It errs low where it errs.

### The ALR's high-pass corner in the model

The model holds the ALR as f_HP = Z(0) g_m,int g_m,src / (2 pi C_int) (Phang's thesis, equation 3.9), with Z(0) the model channel's transimpedance at 1 kHz. The block deck benches/model_alr.sp runs metia_alr alone on a copy of its netlist whose integrator node gp and inp source gate are ports (metia/loop_break.py), with its bias block, the outputs held at the channel's output common mode and the inputs at the core's rest level, both from the earlier block runs:
- a DC sweep of the source's gate gives the gate voltage and g_m,src where the source carries 50 uA;
- with gp held at that voltage, the current into it per volt of outp - outn at 10 Hz is g_m,int (the sense string's division included), in each range;
- with the outputs quiet, the current into gp per volt at 1 kHz gives C_int.

The bench runs the channel's alr_fhp deck beside the blocks and compares the model with the transistors' corner at 50 uA in both ranges. In a scratch run of the model bench at tt (the ALR before its sources were narrowed to 45 um) it gave 2.60 and 2.42 kHz against 2.41 and 2.37 kHz, errors of +8.0 and +2.2 %. The own row model_fhp holds the larger error within 20 %.

The datasheet's plot of f_HP against ambient (make datasheet, signoff run of 2026-12-22) puts the model's corner, with g_m,src read off the same sweep at each ambient, over the alr_fhp bench's corners at 10, 50 and 100 uA. At 10 and 50 uA the two agree within 11 % in both ranges at every corner (the largest, +10.8 %, at slow, 50 uA, sensitive range, as the model_fhp row reads). At 100 uA the model reads high in the sensitive range, by 13.7 % at tt, 18.8 % at slow and 9.9 % at fast, and by at most 5.0 % in the overload range. A scratch copy of benches/model_alr.sp at tt with gp held at the gate levels of 10, 50 and 100 uA (0.821, 0.727 and 0.665 V) gave g_m,int of 43.01, 43.04 and 43.05 nS in the sensitive range, so the integrator does not explain it; whether the source's g_m in the channel or the channel's Z(0) at that ambient does was not run. The own row model_fhp is read at 50 uA and does not cover 100 uA.

### Model faults found on the way

- The first fit of the compression law took every point up to the largest |y|. At slow the core's DC transfer folds through zero and ends at -788 mV, so the fit used the folded branch and gave a full scale of 896 uA. Fix: the fit stops at the largest output in the driven direction, and the direction comes from the first step of the sweep.
- With a balanced input drive, the planted fault (one R_f unit missing on the outp side) moved the model's overload transimpedance by only 0.9 to 2.2 dB and left the window at fast alone (62.75 dBOhm). The channel's photodiode drives inp alone, so its transimpedance follows the driven side's R_f, while a balanced drive measures the mean of both sides. Fix: the core's input port is driven from inp alone, as the photodiode drives it. For a balanced core the two are equal (the model's figures moved by less than 0.02 dB), and the fault now gives 59.77 to 62.50 dBOhm, outside the window at every corner.
- ngspice writes an operating point without a scale, so it repeats its first vector as the scale, and the raw reader refuses the repeated name. The op points are printed to a text file instead, and every expected name must appear there exactly once.

### Measurement faults found on the way

- `pulse_steps` averaged windows that ended at the half-height crossings, so each window took in half an edge and a current step read about 1 % low. Fix: both windows stop 2 % of their length short of the crossing. The record's reference transimpedance now equals the ac bench's 66.22 dBOhm, and the pulse error at tt moved from 0.31 to 0.28 dB.
- The noise bench asked for `dec 20 1k 50meg`, whose last point is 44.7 MHz, so in_rms_na left out the top of the band where the density rises. It now sweeps to 50.1 MHz, the first grid point at or above 50 MHz, and reads 14.45 nA at tt instead of 13.30 nA.

## Checks made once

- rppd makes thermal noise in .noise: a 1.0004 kOhm unit gave 4.061 nV/rtHz against 4.072 nV/rtHz for 4kTR at 27 C.
- The bias block's start-up on a 1 us ramp at slow crosses 10 uA at 1.7 us, and at fast leakage alone starts it (start-up bench, scratch ramps outside CI).
- The offset row read 4.04 mV sigma before the ALR and 4.96 mV after, with no change to the core's circuit in between. Runs of `signoff sim signoff/metia.toml idle --corner tt --samples 30` on the same netlist (the channel before this revision) gave 4.96, 4.58, 6.05 and 4.64 mV with seeds 1 to 4, about 5.1 mV over the 120 samples. Removing the ALR or the clamp from the channel left 4.96 mV, and on the commits before and after metia_bias gained its fifth output the same seed gave 4.04 and 4.71 mV. The new devices change every later device's mismatch draw, so the change is the spread of a 30-sample sigma, not a new source of offset.
