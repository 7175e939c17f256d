# metia design notes

The channel follows the shunt-feedback stage of Phang's thesis, "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.1 (equations 3.1 to 3.3). The core's load resistor is switched together with its feedback resistor, both built from one rppd unit, so the loop gain g_m R_o falls with the transimpedance and the closed-loop bandwidth stays near a / (2 pi Z C_in) in both ranges.

Unless a note names another command, figures come from `signoff run signoff/metia.toml`. Since the core was drawn, that run simulates the core's capacitance-only extraction with the other blocks as schematics; figures of the first channel, of design attempts and of the make targets in doc/records come from the schematic, except those of `make compression`, which runs the extracted core. Each note says which. Scratch runs made while designing used copies of the channel's decks and are not part of the project.

## Core sizing as built

The core follows Revision 1 of the plan. Its pair has two matched tails with one rppd unit between the sources, shorted by an NMOS switch in the sensitive range, so the overload loop gain comes from source degeneration and the shunt load could be raised.

| item | value | reason |
|---|---|---|
| rppd unit | w 1 um, l 3.6 um, 1.00 kOhm at typ | one unit for R_f, RL and R_S, so the step is a count of units |
| pair | 120 um / 0.5 um at 0.33 mA each | g_m 5.2 mS near weak inversion, V_GS1 0.37 V at tt |
| tails | two of 240 um / 4 um, 15 times the 20 uA bias each | L for r_o against the input CM swing |
| R_S, overload | one unit between the sources | D = 1 + g_m R_S / 2 of 3.6 |
| source switch | NMOS 140 um / 0.13 um on rangeb | 17 Ohm at slow, 8 % of 1 / g_m1 |
| loads | PMOS 160 um / 1 um | V_SD at 1.08 V with the CM reference raised to 0.80 V |
| R_f, sensitive | 13 units in series | Z_core 11.8 kOhm with a_sens of about 14 |
| R_f, overload branch | PMOS switch (90 um) then 2 units plus 0.83 kOhm (1 unit across 5) | Z_core 1.18 kOhm, step 20.07 dB at tt on the schematic |
| RL, overload | 3 units in series on each side, PMOS switch (40 um) between the centre nodes | R_o,over raised by about D |
| Cf | 10 fF sensitive, 60 fF switched with the overload branch | unchanged |
| Cn | cap_cmim 4.5 um x 4.5 um from xp to outn and from xn to outp | cancels the off R_f switches' capacitance in the sensitive range |
| CMFB | replica 8 um / 0.5 um over 22 kOhm, error pair 288 um / 0.5 um, diodes 120 um / 1 um at 0.27 mA each | CM reference 0.80 V at tt |

The switch record (`make switches`, doc/records/switches.txt) gives -2.05 % at tt and -3.38 % at slow on Z_core over with all three overload switches shorted. The R_f switch alone is -2.92 % at slow, inside its 3 % budget, and the RL switch is -0.48 %. The source switch is off in the overload range and is checked in the sensitive range instead, by an operating-point run of the channel at tt, slow and fast (R_on 13.0, 16.5 and 11.0 Ohm against 1 / g_m1 of 191, 205 and 179 Ohm).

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

## Crossings

`make crossings` (doc/records/crossings.txt) runs the startup, idle, ac, stab, thd and pulse benches at four crossings beyond the sign-off corners, on the schematic. Two cases miss an own row and stand in signoff/pending:
- ff, 1.08 V, 85 C with res and cap bcs: the core's output CM swings 40.3 mV p-p at full scale (own row 15 mV at the corners). It grows at 1.08 V and 85 C at every process corner (`make stages`, 36 to 55 mV). An operating point with 50 uA in the overload range puts the core loads at 0.25 V of V_SD against a V_DSAT of 0.26 V at ss, 1.08 V, 85 C (0.27 against 0.26 V at ff), so the CM loop loses its gain there. Wider loads or a CM reference that falls with temperature are the levers. THD (0.24 %), pulse error (1.92 dB) and both Z windows are met. Z over is 64.06 dBOhm, 0.04 dB inside its window, after R_S of the post amplifier was lowered by 1.8 %.
- ff, 1.32 V, 85 C with res and cap wcs: the core's bias diode reads 299.3 mV against the 300 mV floor of its own window, with the bias running. The window exists to catch a dead bias.
- At ss, 1.32 V, -40 C the CMFB margin, 44.2 degrees with the 96 um error pair, is 52.9 degrees with the 288 um pair.

## Overload full scale

Without a clamp the overload output folds back above its full scale. In the first compression record (channel with the extracted core, before the clamp) the pulse transimpedance had compressed by 1 dB at 282.4 uA at tt, 203.5 uA at slow and 310.0 uA at fast, and the settled output step was largest at 300 uA at tt, 200 uA at slow and 400 uA at fast and fell beyond. At slow, 400 and 500 uA pulses drove outp - outn to the opposite sign. The core's DC transfer in the overload range (benches/model_core.sp) peaked at 355 mV near 300 uA at tt, 266 mV near 200 uA at slow and 429 mV near 430 uA at fast, and then fell through zero. The photocurrent reaches inp through R_f from outp, and outp has only its PMOS load (0.33 mA at tt) as a source. Once the photocurrent and the shunt load's current take the whole load current, M1 turns off, the loop opens and the output collapses. A DC sweep of a scratch copy of the bench's core deck at tt, with the pair's fingers probed, showed M1's current falling from 329 uA at no photocurrent to 23 uA at 300 uA and 0.4 uA at 350 uA, while inp fell from 0.81 V to 0.12 V and then below ground.

The input clamp below removes the fold. With it, `make compression` and `make compression-sens` sweep the peak to 2 mA in each range, at tt, slow and fast, each against a reference pulse of the same run (10 uA in the overload range, 1 uA in the sensitive range). No run reverses the output.

| range | tt | slow | fast | full scale used by the clamp bench |
|---|---|---|---|---|
| sensitive, 1 dB point (uA) | 27.0 | 21.4 | 27.9 | 21 uA |
| overload, 1 dB point (uA) | 231.0 | 194.6 | 260.2 | 190 uA |

The full scale of a range is the lowest of its three 1 dB points, rounded down to two digits. In the sensitive range the output saturates first and the clamp trips at about twice the full scale, so the clamp does not set it. In the overload range the clamp sets it, and it lowered the full scale from 282.4 to 231.0 uA at tt and from 310.0 to 260.2 uA at fast, while slow, which sets the range's full scale, went from 203.5 to 194.6 uA. The sensitive record was made with the clamp's first sizing (a wider MS1 and a narrower ML, below). Its points up to 30 uA do not involve the clamp; its 200 uA and 2 mA points predate the resizing.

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

The clamp draws ib from ib_core rather than a new output of metia_bias. It needs only two sinks, MK and MN, whose currents set the trip current and the level chain, not a voltage, and both copy the core's tail diode at its length of 4 um. A new 20 uA bias output would cost more current than the whole clamp. ib_core already carries the gates of the core's 480 um tails, so the clamp's gates add a few per cent to it, and MK's drain, which swings by 0.6 V in an overload, reaches it through about 4 fF of overlap, a fraction of a millivolt.

| device | size | reason |
|---|---|---|
| MS1 | 1 um / 4 um | trips at MK/8 (1.6 uA at tt) one V_GS below vcm; W/L of 1/4 keeps it at 25 nA at the 100 uA peak at fast |
| MS2, MR | 2 um / 1 um | MR replicates MS2 at the chain current, so MS2 trips at level |
| ML | 2 um / 1.5 um | level of 0.31 to 0.38 V over the corners, the lowest trip |
| MD, MM | 1 um and 8 um / 0.13 um | mirror of 8; short L keeps the sense node small |
| MK | 12.8 um / 4 um | 8 to 19 uA over the corners: the trip current, and the discharge of drive |
| MH | 40 um / 0.5 um | holds drive at rest one V_GS under floor |
| MC | 88 um / 0.13 um | 2 mA at V_GS of 0.51 to 0.68 V with inp at 0.35 to 0.44 V |
| CK | cap_cmim 5.2 um x 5.2 um, 41 fF | edge kick into sense |
| MN, MP1, MP2 | 3.2 um / 4 um; 4 um / 2 um | 1.6 to 4.5 uA for the level chain, 0.29 V of V_SD for MP2 at 1.08 V, -40 C |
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

Rows from `signoff sim` on the extracted core. The crossings were run with `--at`: ss at 1.08 V, 85 C with the slow corner's passives, and ff at 1.32 V, -40 C with the fast corner's.

| row | limit | tt | slow | fast | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|---|---|---|
| clamp_hold_sens | at least 0.8 | 1.57 | 1.22 | 1.83 | 1.42 | 1.51 |
| clamp_hold_over | at least 0.8 | 1.26 * | 0.99 | 1.39 * | 1.09 * | 1.22 * |
| clamp_inp_sens (V) | at least 0.1 | 0.155 | 0.138 | 0.206 | 0.140 | 0.153 |
| clamp_inp_over (V) | at least 0.1 | 0.188 | 0.163 | 0.241 | 0.174 | 0.182 |
| clamp_recovery_sens (ns) | at most 150 | 18.7 | 16.6 | 17.3 | 21.8 | 16.1 |
| clamp_recovery_over (ns) | at most 150 | 11.4 | 11.8 | 11.0 | 12.1 | 10.4 |
| clamp_peak_current (uA) | at most 1 | 0.003 | 0.002 | 0.025 | 0.018 | 0.001 |
| clamp_leakage at 85 C (nA) | at most 10 | 0.049 | 0.016 | 0.16 | 0.016 | (0.006 at -40 C) |
| clamp_capacitance (fF) | at most 80 | 71.2 | 73.5 | 69.1 | 72.9 | 70.3 |

Figures marked * were run with an overload full-scale pulse of 170 uA, the full scale of the record made before the last resizing; only the slow corner was rerun at 190 uA. The ratio's denominator grows with the full-scale pulse, so these figures will read lower at 190 uA (slow went from 1.05 to 0.99). The other figures do not depend on the full-scale pulse. The capacitances on inp and inn differ by 0.6 to 1.4 fF.

The existing rows with the clamp in place, against the last `signoff run` before it:

| figure | tt | slow | fast | before: tt, slow, fast |
|---|---|---|---|---|
| zt_sens (dBOhm) | 86.29 | 87.35 | 85.17 | 86.29, 87.35, 85.17 |
| zt_over (dBOhm) | 66.22 | 67.46 | 64.97 | 66.22, 67.46, 64.97 |
| bw_sens (MHz) | 76.6 | 78.1 | 76.5 | 78.8, 80.3, 78.7 |
| bw_over (MHz) | 93.3 | 86.5 | 101.2 | 97.5, 90.5, 105.7 |
| bw_ratio | 1.22 | 1.11 | 1.32 | 1.24, 1.13, 1.34 |
| thd (%) | 0.29 | 0.77 | 0.28 | 0.29, 0.77, 0.27 |
| thd_hot_low, 1.08 V, 85 C (%) | 0.41 | 0.55 | 0.23 | 0.41, 0.56, 0.23 |
| main, pulse error (dB) | 0.28 | 1.42 | 1.09 | 0.28, 1.42, 1.09 |
| main_hot_low, 1.08 V, 85 C (dB) | 0.99 | 0.43 | 1.87 | 0.99, 0.43, 1.87 |

In the last two THD columns the process corner is run at 1.08 V and 85 C. A scratch run of the thd deck at ff without the clamp gave 0.274 % against 0.282 % with it. The clamp's 70 fF per input costs 2.2 MHz in the sensitive range and 4 MHz in the overload range, so the stretch row bw_sens_stretch (80 MHz) is now missed at slow as well as at tt and fast. At tt the stab bench gives 78.4, 100.8 and 57.0 degrees (78.2, 100.4 and 57.1 before), and the model bench 0.096 dB with the clamp in the core's block run.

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
