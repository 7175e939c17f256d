# Test cases for the post scripts

The decks in this folder generate the ngspice raw files that the tests of the post scripts read. The fixture `cases` in tests/conftest.py runs each deck once a session in a temporary folder, so no raw file is committed (the project ignores `*.raw`). The title line of every raw file names its deck.

The circuits are ideal networks whose figures are known in closed form, and the tests derive the expected values from the same component values.

| deck | raw files | content |
|---|---|---|
| ac.sp | rc_sens.raw, rc_sens_ascii.raw, rc_over.raw, rlc_peak.raw | differential AC impedance: 20 kOhm with a 100 MHz corner, 2 kOhm with a 60 MHz corner, and a peaking RLC of 2 kOhm |
| pulse.sp | pulse_a.raw, pulse_b.raw | current pulses of 1x and 5x the unit into 20 kOhm and 2 kOhm, with opposite signs of i(vpd) |
| thd.sp | thd_sine.raw | 1 MHz differential sine of 100 mV peak with known HD2, HD3 and HD5 |
| loop.sp | loop_p2_100meg.raw, loop_p2_50meg.raw, loop_p2_25meg.raw | tv and ti of two-pole loops with a low-frequency gain of 500 |
| noise.sp | noise_20k.raw, noise_2k.raw | input noise current density of a lone 20 kOhm and 2 kOhm resistor, sqrt(4kT/R) at 27 C, on the noise bench's sweep |
| values.csv | none, read as it stands | a signoff values table with 12 step samples of 19.9 + 0.01 ((7 N) mod 13) dB, listed in folder order, for the datasheet tests |
| model_cells.spice | none, read as it stands | the core drawn in fingers (pair devices named both ways round) and the post amplifier and followers as netlisted, for the model bench's device roles |
| rec_switches.sp with rec_core.spice | rec_switches.raw | a stand-in core with two resistive range switches, for the switch record; tests/test_records.py runs it itself |
| rec_switches.sp with rec_core_extracted.spice | rec_switches.raw | the same core as an extraction writes it, each switch in fingers of 20 um with some drains and sources swapped, and one device on outp that is no switch |

When a deck changes, its file list in tests/conftest.py and the expected values in the tests must follow.
