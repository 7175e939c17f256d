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
| metia_cmfb | cells/metia_cmfb.sch | CM reference from a PMOS replica diode over rppd (0.50 mV/K at ss), NMOS error pair, PMOS diode that the core's loads mirror |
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

The TIA core is simulated from its capacitance-only extraction (layout/metia_tia_core.tcl, built by `make layout`), and the other six blocks from their schematics with estimated wire loads. Every figure below comes from one `signoff run signoff/metia.toml` on that netlist, made on 2026-12-22, which ended SIGNOFF OPEN: every row is met except the ALR's noise with 50 uA of ambient, which stands in signoff/pending. signoff labels these rows "on the schematic" because six blocks are not drawn; its notes name the blocks that are simulated from schematics. The step and the offset come from 30 mismatch samples at tt. Every locked row is judged with alr low. The datasheet (doc/datasheet.md) lists every figure with its minimum, typical and maximum, its source and its run.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| transimpedance, sensitive (dBOhm) | 84.02 to 88.02 | 86.35 | 87.35 | 85.28 | met |
| transimpedance, overload (dBOhm) | 64.02 to 68.02 | 66.31 | 67.48 | 65.13 | met |
| bandwidth, sensitive (MHz) | at least 50 | 77.2 | 77.0 | 78.3 | met |
| bandwidth, overload (MHz) | at least 50 | 90.7 | 83.7 | 98.6 | met |
| bandwidth ratio | at most 1.5 | 1.17 | 1.09 | 1.26 | met |
| step between ranges (dB) | 19.6 to 20.4 | 19.86 to 20.13 | | | met |
| output offset sigma (mV) | at most 15 | 4.96 | | | met |
| THD, overload, 50 + 50 uA at 1 MHz (%) | at most 1 | 0.31 | 0.75 | 0.35 | met |
| power (mW) | at most 5.5 | 3.12 | | | met |
| pulse transimpedance error (dB) | at most 2 | 0.33 | 1.44 | 0.95 | met |
| phase margin, sensitive (deg) | at least 45 | 75.5 | 71.7 | 78.1 | met |
| phase margin, overload (deg) | at least 45 | 99.4 | 98.3 | 100.2 | met |
| phase margin, CMFB (deg) | at least 45 | 50.9 | 53.5 | 47.7 | met |
| start-up on a 10 us ramp (us) | at most 20 | 7.29 | 9.14 | 3.98 | met |
| noise, 1 kHz to 50 MHz, sensitive (nA rms, stretch) | at most 20 | 15.0 | 12.8 | 17.1 | met |
| bandwidth, both ranges (MHz, stretch) | at least 80 | 77.2 | 77.0 | 78.3 | missed (sensitive, every corner) |
| model against transistors, 1 and 50 MHz, both ranges (dB) | at most 0.5 | 0.10 | 0.13 | 0.08 | met |

The model (metia/model.py) holds each block as equations: the core as a shunt-feedback stage, Z = (a R_f - R_o) / (1 + a) at low frequency with its input and output capacitances, the post amplifier and followers as a gain with one pole, and the ALR as its high-pass corner f_HP = Z(0) g_m,int g_m,src / (2 pi C_int). The bench `model` takes every parameter from block runs at the corner under test (the core with its photodiode, dummy and post amplifier as load; the post amplifier driven through the core's output impedance; the followers with 0.5 pF; metia_alr alone with its integrator node held), then compares the model with the channel's ac bench at 1 and 50 MHz in both ranges and with the channel's f_HP at 50 uA of ambient. It also gives offset, noise, full scale and dynamic range, listed in the datasheet.

The project adds its own rows to the same run. Where a row is run at 1.08 V and 85 C, or at both supply and temperature ends, the columns name the process corner and the cell gives the worst case.

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| vcm less the CMFB reference, idle (mV) | -60 to 60 | 8.9 | 7.2 | 10.8 | met |
| core bias diode voltage, idle (mV) | 300 to 700 | 339 | 361 | 327 | met |
| tail V_DS less V_DSAT, rest and peaks, 1.08 and 1.32 V, -40 and 85 C (mV) | at least 0 | 23.6 | 2.4 | 39.1 | met |
| load V_SD less V_DSAT at rest, same cases (mV) | at least 50 | 131 | 112 | 155 | met |
| load V_SD less V_DSAT at the peaks, same cases (mV) | at least 0 | 72.1 | 46.8 | 101 | met |
| core output CM swing at full scale (mV p-p) | at most 15 | 11.5 | 11.9 | 10.9 | met |
| follower sink V_DS at the pulse extreme, outn (V) | at least 0.15 | 0.448 | 0.281 | 0.635 | met |
| start-up on a 1 ms ramp (us) | at most 1000 | 470 | 596 | 374 | met |
| start-up branch residual (uA) | at most 0.1 | 0.055 | 0.024 | 0.090 | met |
| model's overload transimpedance (dBOhm) | 64.02 to 68.02 | 66.31 | 67.48 | 65.13 | met |
| model's ALR high-pass corner against the transistors' (%) | at most 20 | 6.9 | 11.0 | 5.1 | met |
| transimpedance at 1.08 V, 85 C, sensitive (dBOhm) | 84.02 to 88.02 | 85.85 | 86.81 | 84.93 | met |
| transimpedance at 1.08 V, 85 C, overload (dBOhm) | 64.02 to 68.02 | 65.64 | 66.62 | 64.70 | met |
| bandwidth at 1.08 V, 85 C, sensitive (MHz) | at least 50 | 68.9 | 64.0 | 74.9 | met |
| bandwidth at 1.08 V, 85 C, overload (MHz) | at least 50 | 87.3 | 79.4 | 96.9 | met |
| bandwidth ratio at 1.08 V, 85 C | at most 1.4 | 1.27 | 1.24 | 1.29 | met |
| core output CM swing at 1.08 V, 85 C (mV p-p) | at most 15 | 13.1 | 14.7 | 11.6 | met |
| pulse error at 1.08 V, 85 C (dB) | at most 2 | 0.42 | 0.79 | 1.37 | met |
| follower sink V_DS at 1.08 V, 85 C (V) | at least 0.15 | 0.352 | 0.285 | 0.417 | met |
| THD at 1.08 V, 85 C (%) | at most 1 | 0.22 | 0.16 | 0.28 | met |

The ALR's own rows, with alr high (design notes, "Ambient-light rejection"):

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| start after alr rises, sensitive (us) | at most 5000 | 1847 | 2412 | 1214 | met |
| start after alr rises, overload (us) | at most 5000 | 418 | 604 | 265 | met |
| settling after 0 to 50 uA of ambient, sensitive (us) | at most 1000 | 681 | 880 | 490 | met |
| settling after 0 to 50 uA of ambient, overload (us) | at most 1000 | 276 | 311 | 234 | met |
| output at 100 uA less output without ambient, sensitive (mV) | -10 to 10 | 3.07 | 2.91 | 5.93 | met |
| output at 100 uA less output without ambient, overload (mV) | -10 to 10 | 1.41 | 1.28 | 1.59 | met |
| high-pass corner, 10 to 100 uA, sensitive (kHz) | at most 4.8 | 3.11 | 2.70 | 4.12 | met |
| high-pass corner, 10 to 100 uA, overload (kHz) | at most 4.8 | 3.17 | 2.92 | 3.53 | met |
| ALR loop phase margin at 100 uA, sensitive (deg) | at least 60 | 88.5 | 88.7 | 88.4 | met |
| ALR loop phase margin at 100 uA, overload (deg) | at least 60 | 89.8 | 89.8 | 90.1 | met |
| noise with the ALR on over the ALR off, no ambient | at most 1.05 | 1.034 | 1.035 | 1.041 | met |
| noise with 50 uA of ambient, 1 kHz to 50 MHz (nA rms) | at most 25 | 35.4 | 32.8 | 38.6 | missed (pending) |
| ALR power, no ambient (mW) | at most 0.15 | 0.036 | 0.022 | 0.054 | met |

`signoff sim` of the ALR benches at the crossings (design notes) gives at ff, 1.32 V, -40 C high-pass corners of 4.49 and 4.67 kHz, and at ss, 1.08 V, 85 C a sensitive settling of 984 us and a sensitive residual of 8.75 mV, all met with thin margins.

`signoff run signoff/metia_tia_core.toml` judges the drawn core alone: DRC with no marker, LVS match, and its overload transimpedance on the extracted netlist (61.50, 62.47 and 60.53 dBOhm at tt, slow and fast, window 60.3 to 63.0 dBOhm). The core measures 83.9 um by 128.3 um.

![drawn core](doc/metia_tia_core_layout.png)

The overload clamp's own rows (design notes, "Overload clamp"), for pulses drawn from inp from full scale (21 uA sensitive, 190 uA overload) to 2 mA, 20 ns and 1 us wide, with 10 ns edges:

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| lowest output over the full-scale output, sensitive (sign kept) | at least 0.8 | 1.57 | 1.22 | 1.88 | met |
| lowest output over the full-scale output, overload (sign kept) | at least 0.8 | 1.05 | 0.97 | 1.13 | met |
| lowest inp, sensitive (V) | at least 0.1 | 0.146 | 0.139 | 0.183 | met |
| lowest inp, overload (V) | at least 0.1 | 0.180 | 0.165 | 0.218 | met |
| recovery after 2 mA, 20 ns, to 10 mV, sensitive (ns) | at most 150 | 17.5 | 15.1 | 16.4 | met |
| recovery after 2 mA, 20 ns, to 10 mV, overload (ns) | at most 150 | 11.2 | 11.4 | 10.5 | met |
| clamp current at the 100 uA overload peak (uA) | at most 1 | 0.007 | 0.005 | 0.040 | met |
| clamp leakage at 85 C (nA) | at most 10 | 0.093 | 0.043 | 0.29 | met |
| clamp capacitance per input (fF) | at most 80 | 71.8 | 73.7 | 70.2 | met |

Edges faster than 10 ns take inp below 0.1 V at slow (`make clamp-edges`, a record of the clamp's first cut on the channel before the core's rework, not rerun).

Longer sweeps are make targets whose records are committed in doc/records, misses included:

| target | record | what it runs |
|---|---|---|
| `make stages` | stages.txt | HD2 and HD3 at the core, post amplifier and channel outputs at tt, slow, fast and 1.08 V / 85 C |
| `make switches` | switches.txt | the core's overload transimpedance with each range switch shorted, at tt and slow |
| `make crossings` | crossings.txt | the startup, idle, ac, stab, thd and pulse benches at five crossings beyond the sign-off corners |
| `make postamp-alone` | postamp_alone.txt | the post amplifier alone with the core's full-scale output, at six cases |
| `make compression` | compression.txt | the pulse transimpedance against the pulse peak up to 2 mA in both ranges and the 1 dB full scale, at tt, slow and fast |
| `make clamp-edges` | clamp_edges.txt | the clamp bench at slow with 2 and 5 ns edges |

Crossings, compression and clamp-edges run the channel with the extracted core, as the sign-off benches do. Stages, switches and postamp-alone ran the schematic netlists of the first drawn channel and have not been rerun since the core's loads and CM reference changed. The design notes explain each miss, and the design review lists how each planned risk is covered.

## Build and test

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45, xschem and Magic, with the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- KLayout's Python module (`$PYTHON_EXE`, else python3), for the layout's last step and its picture.
- Python 3 with numpy, scipy, spicelib, matplotlib, Pillow and pytest (requirements.txt).

```
make netlists    # xschem netlists of the leaves into build/netlist
make layout      # the TIA core from its Magic Tcl script into build/layout
make main        # the channel's ac and pulse benches at tt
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
