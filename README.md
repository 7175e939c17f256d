# metia

metia is a fully differential, two-range transimpedance front end for the photodiode channel of an optical proximity and ranging sensor. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V over -40 to 85 C. It gives 20 kOhm in the sensitive range and 2 kOhm in the overload range, from photodiode current to the differential output, with at least 50 MHz in both ranges.

The bandwidth holds between ranges by gain-bandwidth independence, after Phang's thesis "CMOS Optical Preamplifier Design Using Graphical Circuit Analysis", section 3.1. The TIA core's shunt load is switched together with its feedback resistors, both built from one rppd unit, so the core's loop gain falls with the transimpedance and the closed-loop bandwidth barely moves. The range is a static pin. There is no logic and no trim.

```
              range (static)
                 |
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
| metia_bias | cells/metia_bias.sch | beta multiplier (1:4, rppd R_B) with a cascode on the large device, start-up branch, four 20 uA PMOS outputs |
| metia_tia_core | cells/metia_tia_core.sch, layout/metia_tia_core.tcl | NMOS pair with two matched tails and one rppd unit of degeneration between the sources (shorted in the sensitive range), PMOS loads, switched R_f/Cf and RL arrays of one rppd unit, PMOS range switches with cross-coupled capacitors that cancel their off capacitance, range inverter. Drawn in Magic with the arrays in one common-centroid row |
| metia_cmfb | cells/metia_cmfb.sch | replica reference, NMOS error pair, PMOS diode that the core's loads mirror |
| metia_postamp | cells/metia_postamp.sch | NMOS pair with split tails and rppd degeneration, rppd loads, gain 2, a PMOS bleed into the loads that holds their drop when hot |
| metia_outbuf | cells/metia_outbuf.sch | NMOS source followers with NMOS sinks |
| metia_clamp | cells/metia_clamp.sch | input clamp: an NMOS follower from vdd into inp, driven by an integrating loop that trips at the higher of vcm less one V_GS and a diode level, with matched dummies on inn |
| metia_channel | spice/metia_channel.spice | the top level that wires the six leaves |

| metia_channel port | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| inp | photodiode cathode; photocurrent is drawn out of this pin |
| inn | matched dummy input (1 pF) |
| outp, outn | differential output to the ADC, 0.5 pF each |
| range | 0 selects 20 kOhm, vdd selects 2 kOhm |

## Results

The TIA core is simulated from its capacitance-only extraction (layout/metia_tia_core.tcl, built by `make layout`), and the other blocks from their schematics with estimated wire loads. Every figure below comes from `signoff run signoff/metia.toml` on that netlist, made on 2026-12-22, except those that the input clamp moved: the ac, thd and pulse rows were run again with `signoff sim` at tt, slow and fast after the clamp was added, and those figures are given. The stab and model benches were run again at tt only (phase margins 78.4, 100.8 and 57.0 degrees, model error 0.096 dB), and the other rows have not been run with the clamp. signoff labels these rows "on the schematic" because five blocks are not drawn; its notes name the blocks that are simulated from schematics. The step and the offset come from 30 mismatch samples at tt. The datasheet (doc/datasheet.md) lists every figure with its minimum, typical and maximum, its source and its run.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| transimpedance, sensitive (dBOhm) | 84.02 to 88.02 | 86.29 | 87.35 | 85.17 | met |
| transimpedance, overload (dBOhm) | 64.02 to 68.02 | 66.22 | 67.46 | 64.97 | met |
| bandwidth, sensitive (MHz) | at least 50 | 76.6 | 78.1 | 76.5 | met |
| bandwidth, overload (MHz) | at least 50 | 93.3 | 86.5 | 101.2 | met |
| bandwidth ratio | at most 1.5 | 1.22 | 1.11 | 1.32 | met |
| step between ranges (dB) | 19.6 to 20.4 | 19.94 to 20.20 | | | met |
| output offset sigma (mV) | at most 15 | 4.04 | | | met |
| THD, overload, 50 + 50 uA at 1 MHz (%) | at most 1 | 0.29 | 0.77 | 0.28 | met |
| power (mW) | at most 5.5 | 3.10 | | | met |
| pulse transimpedance error (dB) | at most 2 | 0.28 | 1.42 | 1.09 | met |
| phase margin, sensitive (deg) | at least 45 | 78.2 | 74.2 | 81.0 | met |
| phase margin, overload (deg) | at least 45 | 100.4 | 98.9 | 101.6 | met |
| phase margin, CMFB (deg) | at least 45 | 57.1 | 57.5 | 55.7 | met |
| start-up on a 10 us ramp (us) | at most 20 | 7.04 | 8.88 | 3.83 | met |
| noise, 1 kHz to 50 MHz, sensitive (nA rms, stretch) | at most 20 | 14.4 | 12.3 | 16.5 | met |
| bandwidth, both ranges (MHz, stretch) | at least 80 | 76.6 | 78.1 | 76.5 | missed (sensitive, every corner) |
| model against transistors, 1 and 50 MHz, both ranges (dB) | at most 0.5 | 0.09 | 0.11 | 0.07 | met |

The model (metia/model.py) holds each block as equations: the core as a shunt-feedback stage, Z = (a R_f - R_o) / (1 + a) at low frequency with its input and output capacitances, and the post amplifier and followers as a gain with one pole. The bench `model` takes every parameter from block runs at the corner under test (the core with its photodiode, dummy, clamp and post amplifier as load; the post amplifier driven through the core's output impedance; the followers with 0.5 pF), then compares the model with the channel's ac bench at 1 and 50 MHz in both ranges. It also gives offset, noise, full scale and dynamic range, listed in the datasheet.

The project adds its own rows to the same run:

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| vcm less the CMFB reference, idle (mV) | -60 to 60 | 8.2 | 7.3 | 9.2 | met |
| core bias diode voltage, idle (mV) | 300 to 700 | 339 | 361 | 327 | met |
| core tail V_DS at the pulse extreme (V) | at least 0.15 | 0.283 | 0.154 | 0.405 | met |
| core output CM swing at full scale (mV p-p) | at most 15 | 12.6 | 12.7 | 12.4 | met |
| follower sink V_DS at the pulse extreme, outn (V) | at least 0.15 | 0.442 | 0.279 | 0.626 | met |
| start-up on a 1 ms ramp (us) | at most 1000 | 470 | 596 | 374 | met |
| start-up branch residual (uA) | at most 0.1 | 0.055 | 0.024 | 0.090 | met |
| model's overload transimpedance (dBOhm) | 64.02 to 68.02 | 66.22 | 67.46 | 64.97 | met |
| pulse error at 1.08 V, 85 C (dB) | at most 2 | 0.99 | 0.43 | 1.87 | met |
| follower sink V_DS at 1.08 V, 85 C (V) | at least 0.15 | 0.351 | 0.286 | 0.414 | met |
| THD at 1.08 V, 85 C (%) | at most 1 | 0.41 | 0.55 | 0.23 | met |
| clamp: output over its full-scale level, pulses to 2 mA, sensitive | at least 0.8 | 1.57 | 1.22 | 1.83 | met |
| clamp: output over its full-scale level, pulses to 2 mA, overload | at least 0.8 | 1.26 | 0.99 | 1.39 | met |
| clamp: lowest inp, sensitive (V) | at least 0.1 | 0.155 | 0.138 | 0.206 | met |
| clamp: lowest inp, overload (V) | at least 0.1 | 0.188 | 0.163 | 0.241 | met |
| clamp: recovery after 2 mA, 20 ns, sensitive (ns) | at most 150 | 18.7 | 16.6 | 17.3 | met |
| clamp: recovery after 2 mA, 20 ns, overload (ns) | at most 150 | 11.4 | 11.8 | 11.0 | met |
| clamp: current at the 100 uA peak (uA) | at most 1 | 0.003 | 0.002 | 0.025 | met |
| clamp: leakage at 85 C (nA) | at most 10 | 0.049 | 0.016 | 0.16 | met |
| clamp: capacitance per input (fF) | at most 80 | 71.2 | 73.5 | 69.1 | met |

In the pulse error, sink and THD rows at 1.08 V and 85 C the column names the process corner, run at 1.08 V and 85 C, and so does the clamp's leakage row at 85 C. The clamp rows come from `signoff sim` on the extracted core. At tt and fast the overload clamp figure was run with a 170 uA full-scale pulse, before the full scale was raised to 190 uA; the design notes give the details and the runs at ss, 1.08 V, 85 C and ff, 1.32 V, -40 C. `signoff run signoff/metia_tia_core.toml` judges the drawn core alone: DRC with no marker, LVS match, and its overload transimpedance on the extracted netlist (61.46, 62.45 and 60.47 dBOhm at tt, slow and fast, window 60.3 to 63.0 dBOhm). The core measures 83.9 um by 118.3 um.

![drawn core](doc/metia_tia_core_layout.png)

Longer sweeps are make targets whose records are committed in doc/records, misses included:

| target | record | what it runs |
|---|---|---|
| `make stages` | stages.txt | HD2 and HD3 at the core, post amplifier and channel outputs at tt, slow, fast and 1.08 V / 85 C |
| `make switches` | switches.txt | the core's overload transimpedance with each range switch shorted, at tt and slow |
| `make crossings` | crossings.txt | the startup, idle, ac, stab, thd and pulse benches at four crossings beyond the sign-off corners |
| `make postamp-alone` | postamp_alone.txt | the post amplifier alone with the core's full-scale output, at six cases |
| `make compression` | compression.txt | the overload range's pulse transimpedance against the pulse peak (20 uA to 2 mA) and the 1 dB full scale, at tt, slow and fast |
| `make compression-sens` | compression_sens.txt | the same in the sensitive range (2 uA to 2 mA) |
| `make clamp-edges` | clamp_edges.txt | the clamp bench at slow with 2 and 5 ns edges instead of 10 ns |

These records run the schematic netlists, except compression, compression-sens and clamp-edges, which run the channel with the extracted core as the sign-off benches do. The crossings, stages and switches records predate the clamp. The design notes explain each miss, and the design review lists how each planned risk is covered.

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
| one unit missing from the overload R_f string (outp side), in the schematic and the layout script alike | step | caught: 25.00 to 25.36 dB over the 30 samples |
| the same patch | model_zt_over | caught: the model's overload transimpedance falls to 59.77 to 62.50 dBOhm |
| CMFB error amplifier inputs swapped | main | caught: 8.4 to 126.1 dB pulse error |
| one array unit of the drawn core wired to the wrong net (signoff/metia_tia_core.toml) | lvs | caught: outp gains an rppd end and outn loses one |

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells |
| layout | the Magic Tcl script that draws metia_tia_core, and the step that adds the rppd marker layer to its GDS |
| mk | make targets for the layout, the recorded sweeps and the datasheet plots |
| spice | metia_channel |
| benches | ngspice testbench decks |
| metia | measurement scripts that read the benches' raw files, the stab command bench with its loop break, the channel's model (metia/model.py) and its command bench (metia/model_bench.py), the record targets (metia/records) and the datasheet generator (metia/datasheet.py) |
| tools | layout_png.py, which renders the drawn core |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | pytest cases, with own decks in tests/cases |
| doc | the datasheet, design notes, the design review, the picture of the drawn core, the records of the make targets (doc/records) and the generated datasheet plots (doc/datasheet) |
