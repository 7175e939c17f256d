# metia

metia is a fully differential, two-range transimpedance front end for the photodiode channel of an optical proximity and ranging sensor. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. It gives 20 kOhm in the sensitive range and 2 kOhm in the overload range, from photodiode current to the differential output, with at least 50 MHz in both ranges.

The bandwidth holds between ranges by gain-bandwidth independence, after Phang's thesis "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.1. The TIA core's shunt load is switched together with its feedback resistors, both built from one rppd unit, so the core's loop gain falls with the transimpedance and the closed-loop bandwidth barely moves. The range is a static pin. There is no logic and no trim.

An ambient-light rejection loop after section 3.2 of the same thesis is switched on by the static pin alr. It integrates the output's DC and sources the ambient photocurrent back into inp, which gives the channel a high-pass corner of a few kHz.

```
              range (static)                 alr (static)
                 |                              |
                 |       +----------------------+--------------------------+
                 |       | metia_alr: integrates the DC of outp - outn     |<-- outp, outn
                 |       +-------------------------------------------------+
                 |           | sources current into inp and inn
  Ipd, 1 pF <-- inp +-----------------+ cop  +-----------+ pop  +-----------+ outp --> 0.5 pF
                    | metia_tia_core  |----->| metia_    |----->| metia_    |
  dummy 1 pF -- inn | Rf/Cf, RL arrays| con  | postamp   | pon  | outbuf    | outn --> 0.5 pF
                    +-----------------+----->|  gain 2   |----->| followers |
                      vcm |   ^ vcmfb        +-----------+      +-----------+
                          v   |
                    +-----------------+
                    | metia_cmfb      |      metia_bias: constant-gm core with start-up,
                    +-----------------+      one mirrored current into every block
```

## Blocks

| cell | source | contents |
|---|---|---|
| metia_bias | cells/metia_bias.sch | beta multiplier (1:4, rppd R_B) with a cascode on the large device, start-up branch, five 20 uA PMOS outputs |
| metia_tia_core | cells/metia_tia_core.sch, layout/metia_tia_core.tcl | NMOS pair with two matched tails and one rppd unit of degeneration between the sources (shorted in the sensitive range), PMOS loads, switched R_f/Cf and RL arrays of one rppd unit, PMOS range switches with cross-coupled capacitors that cancel their off capacitance, range inverter. Drawn in Magic with the arrays in one common-centroid row |
| metia_cmfb | cells/metia_cmfb.sch | CM reference from a PMOS replica diode over rppd (0.50 mV/K at ss), NMOS error pair with a short PMOS diode that the core's loads mirror, and a slow integrating pair that trims vcmfb through an NMOS sink, so vcm sits on the reference |
| metia_postamp | cells/metia_postamp.sch | NMOS pair with split tails and rppd degeneration, rppd loads, gain 2, a PMOS bleed into the loads that holds their drop when hot |
| metia_outbuf | cells/metia_outbuf.sch | NMOS source followers with NMOS sinks |
| metia_alr | cells/metia_alr.sch | ambient-light rejection: rhigh sense string, NMOS-input OTA integrating on 39.5 pF of MIM, PMOS sources into inp and inn steered in opposite senses, g_m of the OTA switched by ten with the range, a start clamp that pulls the source gate out of the dead zone below vdd |
| metia_clamp | cells/metia_clamp.sch | overload input clamp: NMOS follower from vdd into inp, its gate driven by an integrating loop that trips one V_GS below vcm or at an absolute floor, whichever is higher; matched dummy devices on inn |
| metia_channel | spice/metia_channel.spice | the top level that wires the seven leaves |

| metia_channel port | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| inp | photodiode cathode; photocurrent is drawn out of this pin |
| inn | matched dummy input (1 pF) |
| outp, outn | differential output to the ADC, 0.5 pF each |
| range | 0 selects 20 kOhm, vdd selects 2 kOhm |
| alr | 0 turns the ambient-light rejection off (its sources off), vdd turns it on |

## Results

The TIA core is simulated from its capacitance-only extraction (layout/metia_tia_core.tcl, built by `make layout`), and the other six blocks from their schematics with estimated wire loads. Every figure below comes from one `signoff run signoff/metia.toml` on that netlist, made on 2026-12-23, which ended SIGNOFF OPEN: every locked row is met except the ALR's noise with 50 uA of ambient, and the own rows of the transimpedance with ambient and of the ALR's residual at ff, 1.08 V, 85 C are missed. Each stands in signoff/pending. signoff labels these rows "on the schematic" because six blocks are not drawn; its notes name the blocks that are simulated from schematics. The step, the offset and the ALR's mismatch rows come from 30 mismatch samples at tt. Every locked row is judged with alr low. The datasheet (doc/datasheet.md) lists every figure with its minimum, typical and maximum, its source and its run.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| transimpedance, sensitive (dBOhm) | 84.02 to 88.02 | 86.33 | 87.35 | 85.25 | met |
| transimpedance, overload (dBOhm) | 64.02 to 68.02 | 66.29 | 67.47 | 65.11 | met |
| bandwidth, sensitive (MHz) | at least 50 | 76.9 | 76.9 | 78.0 | met |
| bandwidth, overload (MHz) | at least 50 | 90.8 | 83.9 | 98.8 | met |
| bandwidth ratio | at most 1.5 | 1.18 | 1.09 | 1.27 | met |
| step between ranges (dB) | 19.6 to 20.4 | 19.86 to 20.16 | | | met |
| output offset sigma (mV) | at most 15 | 4.59 | | | met |
| THD, overload, 50 + 50 uA at 1 MHz (%) | at most 1 | 0.35 | 0.85 | 0.35 | met |
| power (mW) | at most 5.5 | 4.15 | | | met |
| pulse transimpedance error (dB) | at most 2 | 0.31 | 1.43 | 0.98 | met |
| phase margin, sensitive (deg) | at least 45 | 75.7 | 71.9 | 78.3 | met |
| phase margin, overload (deg) | at least 45 | 99.4 | 98.3 | 100.3 | met |
| phase margin, CMFB (deg) | at least 45 | 70.1 | 73.7 | 66.3 | met |
| start-up on a 10 us ramp (us) | at most 20 | 7.29 | 9.14 | 3.97 | met |
| noise, 1 kHz to 50 MHz, sensitive (nA rms, stretch) | at most 20 | 15.0 | 12.8 | 17.1 | met |
| bandwidth, both ranges (MHz, stretch) | at least 80 | 76.9 | 76.9 | 78.0 | missed (sensitive, every corner) |
| model against transistors, 1 and 50 MHz, both ranges (dB) | at most 0.5 | 0.10 | 0.13 | 0.08 | met |

The model (metia/model.py) holds each block as equations: the core as a shunt-feedback stage, Z = (a R_f - R_o) / (1 + a) at low frequency with its input and output capacitances, the post amplifier and followers as a gain with one pole, and the ALR as its high-pass corner f_HP = Z(0) g_m,int g_m,src / (2 pi C_int). The bench `model` takes every parameter from block runs at the corner under test (the core with its photodiode, dummy and post amplifier as load; the post amplifier driven through the core's output impedance; the followers with 0.5 pF; metia_alr alone with its integrator node held), then compares the model with the channel's ac bench at 1 and 50 MHz in both ranges and with the channel's f_HP at 50 uA of ambient. It also gives offset, noise, full scale and dynamic range, listed in the datasheet.

The project adds its own rows to the same run. Where a row is run at 1.08 V and 85 C, or at both supply and temperature ends, the columns name the process corner and the cell gives the worst case.

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| vcm less the CMFB reference, idle (mV) | -60 to 60 | 3.6 | -1.7 | 9.0 | met |
| core bias diode voltage, idle (mV) | 300 to 700 | 329 | 356 | 313 | met |
| tail V_DS less V_DSAT, rest and peaks, 1.08 and 1.32 V, -40 and 85 C (mV) | at least 0 | 47.6 | 23.9 | 67.4 | met |
| load V_SD less V_DSAT at rest, same cases (mV) | at least 50 | 121 | 106 | 140 | met |
| load V_SD less V_DSAT at the peaks, same cases (mV) | at least 0 | 61.1 | 40.6 | 85.9 | met |
| core output CM swing at full scale (mV p-p) | at most 15 | 5.1 | 6.5 | 4.6 | met |
| follower sink V_DS at the pulse extreme, outn (V) | at least 0.15 | 0.446 | 0.280 | 0.632 | met |
| start-up on a 1 ms ramp (us) | at most 1000 | 470 | 596 | 374 | met |
| start-up branch residual (uA) | at most 0.1 | 0.055 | 0.024 | 0.090 | met |
| model's overload transimpedance (dBOhm) | 64.02 to 68.02 | 66.29 | 67.47 | 65.11 | met |
| model's ALR high-pass corner against the transistors' (%) | at most 20 | 6.9 | 11.2 | 6.5 | met |
| transimpedance at 1.08 V, 85 C, sensitive (dBOhm) | 84.02 to 88.02 | 85.83 | 86.80 | 84.90 | met |
| transimpedance at 1.08 V, 85 C, overload (dBOhm) | 64.02 to 68.02 | 65.62 | 66.61 | 64.67 | met |
| bandwidth at 1.08 V, 85 C, sensitive (MHz) | at least 50 | 68.4 | 63.7 | 74.4 | met |
| bandwidth at 1.08 V, 85 C, overload (MHz) | at least 50 | 87.4 | 79.5 | 96.9 | met |
| bandwidth ratio at 1.08 V, 85 C | at most 1.4 | 1.28 | 1.25 | 1.30 | met |
| core output CM swing at 1.08 V, 85 C (mV p-p) | at most 15 | 6.4 | 8.2 | 5.1 | met |
| pulse error at 1.08 V, 85 C (dB) | at most 2 | 0.50 | 0.78 | 1.43 | met |
| follower sink V_DS at 1.08 V, 85 C (V) | at least 0.15 | 0.351 | 0.285 | 0.416 | met |
| THD at 1.08 V, 85 C (%) | at most 1 | 0.43 | 0.46 | 0.42 | met |

The ALR's own rows, with alr high (design notes, "Ambient-light rejection"):

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| start after alr rises, sensitive (us) | at most 5000 | 1803 | 2346 | 1193 | met |
| start after alr rises, overload (us) | at most 5000 | 416 | 601 | 263 | met |
| settling after 0 to 50 uA of ambient, sensitive (us) | at most 1000 | 685 | 886 | 504 | met |
| settling after 0 to 50 uA of ambient, overload (us) | at most 1000 | 283 | 314 | 246 | met |
| output at 100 uA less output without ambient, sensitive (mV) | -10 to 10 | 3.05 | 1.88 | 6.52 | met |
| output at 100 uA less output without ambient, overload (mV) | -10 to 10 | 1.35 | 1.17 | 1.51 | met |
| the same at 1.08 V, 85 C, sensitive (mV) | -6 to 6 | 4.81 | 4.51 | 7.23 | missed at fast (pending) |
| the same at 1.08 V, 85 C, overload (mV) | -6 to 6 | 1.81 | 2.50 | 1.80 | met |
| high-pass corner, 10 to 100 uA, sensitive (kHz) | at most 4.8 | 3.07 | 2.67 | 4.01 | met |
| high-pass corner, 10 to 100 uA, overload (kHz) | at most 4.8 | 3.11 | 2.90 | 3.41 | met |
| ALR loop phase margin at 100 uA, sensitive (deg) | at least 60 | 88.5 | 88.5 | 88.5 | met |
| ALR loop phase margin at 100 uA, overload (deg) | at least 60 | 89.7 | 89.6 | 89.9 | met |
| noise with the ALR on over the ALR off, no ambient | at most 1.05 | 1.033 | 1.034 | 1.040 | met |
| noise with 50 uA of ambient, 1 kHz to 50 MHz (nA rms) | at most 25 | 35.4 | 32.8 | 38.6 | missed (pending) |
| ALR power, no ambient (mW) | at most 0.15 | 0.035 | 0.022 | 0.052 | met |
| Z at 1 MHz with 10 to 100 uA of ambient, sensitive, lowest (dBOhm) | at least 84.02 | 85.43 | 85.97 | 84.65 | met |
| the same at 1.08 V, 85 C (dBOhm) | at least 84.02 | 84.48 | 85.13 | 83.83 | missed at fast (pending) |
| change of that Z from alr low, sensitive (dB) | at most 0.5 | 0.90 | 1.38 | 0.60 | missed (pending) |
| the same at 1.08 V, 85 C (dB) | at most 0.5 | 1.34 | 1.67 | 1.07 | missed (pending) |
| Z with ambient, overload, lowest, also at 1.08 V, 85 C (dBOhm) | at least 64.02 | 65.26 | 66.16 | 64.39 | met |
| change of that Z from alr low, overload, also at 1.08 V, 85 C (dB) | at most 0.5 | 0.36 | 0.45 | 0.28 | met |
| offset sigma with the loop on, 9.8 ms after alr rises, 30 samples at tt (mV) | at most 15 | 8.15 | | | met |
| output with 50 uA less without, worst of 30 samples at tt (mV) | -10 to 10 | 7.04 | | | met |

The highest Z with ambient stays under the windows' tops (87.20 and 67.44 dBOhm). The Z rows with ambient read the alr_fhp bench's AC at 1 MHz, and the mismatch rows the alr_mismatch bench (design notes, "Ambient-light rejection").

`signoff run signoff/metia_tia_core.toml` judges the drawn core alone: DRC with no marker, LVS match, and its overload transimpedance on the extracted netlist (61.50, 62.46 and 60.54 dBOhm at tt, slow and fast, window 60.3 to 63.0 dBOhm). The core measures 83.9 um by 128.3 um.

![drawn core](doc/metia_tia_core_layout.png)

The overload clamp's own rows (design notes, "Overload clamp"), for pulses drawn from inp from full scale (21 uA sensitive, 190 uA overload) to 2 mA, 20 ns and 1 us wide, with 10 ns edges:

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| lowest output over the full-scale output, sensitive (sign kept) | at least 0.8 | 1.57 | 1.22 | 1.88 | met |
| lowest output over the full-scale output, overload (sign kept) | at least 0.8 | 1.05 | 0.967 | 1.13 | met |
| lowest inp, sensitive (V) | at least 0.1 | 0.147 | 0.133 | 0.188 | met |
| lowest inp, overload (V) | at least 0.1 | 0.184 | 0.163 | 0.224 | met |
| recovery after 2 mA, 20 ns, to 10 mV, sensitive (ns) | at most 150 | 17.9 | 13.7 | 16.7 | met |
| recovery after 2 mA, 20 ns, to 10 mV, overload (ns) | at most 150 | 11.2 | 11.4 | 10.4 | met |
| clamp current at the 100 uA overload peak (uA) | at most 1 | 0.004 | 0.002 | 0.032 | met |
| clamp leakage at 85 C (nA) | at most 10 | 0.076 | 0.037 | 0.24 | met |
| clamp capacitance per input (fF) | at most 80 | 71.7 | 73.8 | 70.0 | met |

Edges faster than 10 ns take inp below 0.1 V at slow (`make clamp-edges`, a record of the clamp's first cut on the channel before the core's rework, not rerun).

Longer sweeps are make targets whose records are committed in doc/records, misses included:

| target | record | what it runs |
|---|---|---|
| `make stages` | stages.txt | HD2 and HD3 at the core, post amplifier and channel outputs at tt, slow, fast and 1.08 V / 85 C |
| `make switches` | switches.txt | the core's overload transimpedance with each range switch shorted, at tt and slow |
| `make crossings` | crossings.txt | the startup, idle, ac, stab, thd, pulse, clamp and alr_step benches at twelve crossings beyond the sign-off corners, sf and fs among them |
| `make postamp-alone` | postamp_alone.txt | the post amplifier alone with the core's full-scale output, at six cases |
| `make compression` | compression.txt | the pulse transimpedance against the pulse peak up to 2 mA in both ranges and the 1 dB full scale, at tt, slow and fast |
| `make clamp-edges` | clamp_edges.txt | the clamp bench at slow with 2 and 5 ns edges |

Crossings, stages, switches, compression and clamp-edges run the channel with the extracted core, as the sign-off benches do, and postamp-alone runs the post amplifier's schematic, which is what signoff simulates for it. Crossings, stages, switches and postamp-alone were rerun on the channel as it stands; compression and clamp-edges were not rerun after the CM loop and the tails changed. The design notes explain each miss, and the design review lists how each planned risk is covered.

## Build and test

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, xschem and Magic, with the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- KLayout's Python module (`$PYTHON_EXE`, else python3), for the layout's last step and its picture.
- Python 3 with numpy, scipy, spicelib, matplotlib, Pillow and pytest (requirements.txt).

```
python3 -m pip install -r requirements.txt
make netlists    # xschem netlists of the leaves into build/netlist
make layout      # the TIA core from its Magic Tcl script into build/layout
make main        # netlists and layout, then the channel's ac and pulse benches at tt
make test        # pytest, then signoff run on each configuration in signoff/
make datasheet   # plots and the table of doc/datasheet.md from the last signoff runs and the compression record
```

`make test` is the test command, and `.ci/run` installs the Python packages, builds the netlists and the layout, prints signoff/pending and runs it.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. It must turn a passing row into a failing one.

| fault | row it must fail | result in the last run |
|---|---|---|
| one unit missing from the overload R_f string (outp side), in the schematic and the layout script alike | step | caught: 24.91 to 25.29 dB over the 30 samples |
| the same patch | model_zt_over | caught: the model's overload transimpedance falls to 59.95 to 62.55 dBOhm |
| CMFB error amplifier inputs swapped | main | caught: 9.7 to 13.8 dB pulse error (the clamp now limits the collapsed output) |
| one array unit of the drawn core wired to the wrong net (signoff/metia_tia_core.toml) | lvs | caught: outp gains an rppd end and outn loses one |
| ALR error amplifier inputs swapped | alr_residual_sens | caught: 539.5 to 732.2 mV of residual at the three corners |

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells |
| layout | the Magic Tcl script that draws metia_tia_core, and the step that adds the rppd marker layer to its GDS |
| mk | make targets for the layout, the recorded sweeps and the datasheet plots |
| spice | metia_channel |
| benches | ngspice testbench decks |
| metia | measurement scripts that read the benches' raw files, the stab command benches of the core and the ALR with their loop breaks, the channel's model (metia/model.py) and its command bench (metia/model_bench.py), the record targets (metia/records) and the datasheet generator (metia/datasheet.py) |
| tools | layout_png.py, which renders the drawn core |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | pytest cases, with own decks in tests/cases |
| doc | the datasheet, design notes, the design review, the picture of the drawn core, the records of the make targets (doc/records) and the generated datasheet plots (doc/datasheet) |
