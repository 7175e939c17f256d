# metia design notes

The channel follows the shunt-feedback stage of Phang's thesis, "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.1 (equations 3.1 to 3.3). The core's load resistor is switched together with its feedback resistor, both built from one rppd unit, so the loop gain g_m R_o falls with the transimpedance and the closed-loop bandwidth stays near a / (2 pi Z C_in) in both ranges.

Figures below come from the schematic. Unless a note names another command, they come from `signoff run signoff/metia.toml` on the committed netlists.

## Core sizing as built

| item | value | reason |
|---|---|---|
| rppd unit | w 1 um, l 3.6 um, 1.00 kOhm at typ | one unit for R_f and RL, so the step is a count of units |
| R_f, sensitive | 13 units in series | Z_core 11.8 kOhm with a of about 15 |
| R_f, overload branch | PMOS switch (60 um) then 2 units plus 0.67 kOhm (1 unit across 2) | puts Z_core at 1.18 kOhm with a of about 1.8 |
| RL, overload | 2 units in parallel on each side, PMOS switch (40 um) between the two centre nodes | switch carries no common mode and little swing |
| RL, sensitive | 30 kOhm halves, centre is vcm | CM sense, and little loss of loop gain |
| Cf | 10 fF sensitive, 60 fF switched with the overload branch | Cf over sets the overload bandwidth near the sensitive one |
| pair | 60 um / 1 um at 0.3 mA each | g_m about 3.1 mS, L for r_o |
| tail | 480 um / 4 um, 30 times the 20 uA bias | long for output resistance against the input CM swing |

## Z over corners

Each stage's share of the transimpedance at 1 MHz, read from a scratch copy of the ac deck that also writes the core and post-amplifier outputs (schematic). The sheet column is the kit's rppd sheet against typical.

| corner | rppd sheet | Z_core sens | post amp | followers | Z sens | Z_core over | Z over |
|---|---|---|---|---|---|---|---|
| tt | 0.00 dB | 81.46 dBOhm | 5.98 dB | -1.43 dB | 86.01 dBOhm | 61.55 dBOhm | 66.10 dBOhm |
| slow | +0.83 dB | 82.29 dBOhm | 6.19 dB | -1.38 dB | 87.09 dBOhm | 62.98 dBOhm | 67.79 dBOhm |
| fast | -0.92 dB | 80.53 dBOhm | 5.78 dB | -1.42 dB | 84.89 dBOhm | 60.22 dBOhm | 64.57 dBOhm |

The sensitive core follows the sheet resistance exactly. The overload core moves a further +0.60 and -0.41 dB through its low loop gain, and the post amplifier adds about 0.2 dB either way because 1/g_m is close to half of its degeneration. The overload range therefore has only 0.23 dB left at slow and 0.55 dB at fast within the 2 dB window.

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

### THD of the overload range misses 1 % (open)
- At tt the core alone makes about 1.1 % HD2. The photocurrent is drawn from inp only, so the core's input common mode swings by I R_f / 2 (about 0.1 V at 100 uA) and the tail node with it. The tail's finite output resistance turns that swing into a change of pair current and so of loop gain. With an ideal tail current source in a scratch copy of the thd deck, the core's THD fell to 0.05 % at 1.2 mA and 0.38 % at 0.6 mA with 100 kOhm across it.
- Attempt 1: core current doubled to 1.2 mA. THD 2.09 % at tt, with Z over out of its window.
- Attempt 2: tail at L = 4 um (480 um wide). THD 1.49 % at tt, kept.
- Attempt 3: cascoded tail with a wider pair (120 um) and a higher CM reference. THD 1.09 % at tt, but the sensitive bandwidth fell to 63 MHz and the mirror error pushed vcm 80 mV above its reference.
- Attempt 4: CMFB sensing the input common mode through two 100 kOhm resistors. THD rose to 2.41 % at tt and the CM loop had 12 degrees of margin at slow.
- The committed circuit gives 1.71 % at tt, 4.76 % at slow and 0.80 % at fast. At slow the tail falls to 0.11 V at the signal extreme. The likely fix is a tail with a regulated or cascoded current in a core with more headroom, and this is the next work on the core.

### Follower sinks at 1.08 V and 85 C (open)
- The constant-gm bias makes every current proportional to T / R, so the post amplifier's load drop grows by about 19 % from 27 to 85 C. At ss, 1.08 V and 85 C the outn sink keeps only 0.11 V at the pulse extreme.
- Widening the followers to 72 um lowered their V_GS and lifted the outn sink at slow from 0.10 to 0.17 V in the thd bench, which was not enough at 85 C. The own rows at that crossing stand open.

## Checks made once

- rppd makes thermal noise in .noise: a 1.0004 kOhm unit gave 4.061 nV/rtHz against 4.072 nV/rtHz for 4kTR at 27 C.
- The bias block's start-up on a 1 us ramp at slow crosses 10 uA at 1.7 us, and at fast leakage alone starts it (start-up bench, scratch ramps outside CI).
