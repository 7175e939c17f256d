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
| metia_tia_core | cells/metia_tia_core.sch, layout/metia_tia_core.tcl | NMOS pair with two matched tails and one rppd unit of degeneration between the sources (shorted in the sensitive range), PMOS loads, switched R_f/Cf and RL arrays of one rppd unit, PMOS range switches, range inverter. Drawn in Magic with the arrays in one common-centroid row |
| metia_cmfb | cells/metia_cmfb.sch | replica reference, NMOS error pair, PMOS diode that the core's loads mirror |
| metia_postamp | cells/metia_postamp.sch | NMOS pair with split tails and rppd degeneration, rppd loads, gain 2, a PMOS bleed into the loads that holds their drop when hot |
| metia_outbuf | cells/metia_outbuf.sch | NMOS source followers with NMOS sinks |
| metia_channel | spice/metia_channel.spice | the top level that wires the five leaves |

| metia_channel port | function |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| inp | photodiode cathode; photocurrent is drawn out of this pin |
| inn | matched dummy input (1 pF) |
| outp, outn | differential output to the ADC, 0.5 pF each |
| range | 0 selects 20 kOhm, vdd selects 2 kOhm |

## Results

Every figure is from the schematic with estimated wire loads, run by `signoff run signoff/metia.toml`. The step and the offset come from 30 mismatch samples at tt. Rows marked open stand in signoff/pending.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| transimpedance, sensitive (dBOhm) | 84.02 to 88.02 | 86.01 | 87.09 | 84.89 | met |
| transimpedance, overload (dBOhm) | 64.02 to 68.02 | 66.10 | 67.79 | 64.57 | met |
| bandwidth, sensitive (MHz) | at least 50 | 96.9 | 99.5 | 92.7 | met |
| bandwidth, overload (MHz) | at least 50 | 97.8 | 95.4 | 101.2 | met |
| bandwidth ratio | at most 1.5 | 1.01 | 1.04 | 1.09 | met |
| step between ranges (dB) | 19.6 to 20.4 | 19.80 to 20.01 | | | met |
| output offset sigma (mV) | at most 15 | 4.13 | | | met |
| THD, overload, 50 + 50 uA at 1 MHz (%) | at most 1 | 1.71 | 4.76 | 0.80 | open |
| power (mW) | at most 5.5 | 3.19 | | | met |
| pulse transimpedance error (dB) | at most 2 | 0.22 | 1.76 | 1.54 | met |
| phase margin, sensitive (deg) | at least 45 | 74.5 | 71.1 | 77.8 | met |
| phase margin, overload (deg) | at least 45 | 127.5 | 121.5 | 132.9 | met |
| phase margin, CMFB (deg) | at least 45 | 83.5 | 61.1 | 98.0 | met |
| start-up on a 10 us ramp (us) | at most 20 | 7.04 | 8.88 | 3.83 | met |
| noise, 1 kHz to 50 MHz, sensitive (nA rms, stretch) | at most 20 | 13.5 | 11.4 | 15.4 | met |
| model against transistors (dB) | at most 0.5 | | | | not built |

The project adds its own rows to the same run:

| own row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| vcm less the CMFB reference, idle (mV) | -60 to 60 | 0.9 | 6.4 | -14.2 | met |
| core bias diode voltage, idle (mV) | 300 to 700 | 339 | 361 | 327 | met |
| core tail V_DS at the pulse extreme (V) | at least 0.1 | 0.184 | 0.113 | 0.248 | met |
| follower sink V_DS at the pulse extreme, outn (V) | at least 0.15 | 0.267 | 0.165 | 0.374 | met |
| start-up on a 1 ms ramp (us) | at most 1000 | 470 | 596 | 374 | met |
| start-up branch residual (uA) | at most 0.1 | 0.055 | 0.024 | 0.090 | met |
| pulse error at 1.08 V, 85 C (dB) | at most 2 | 1.48 | 0.69 | 2.35 | open |
| follower sink V_DS at 1.08 V, 85 C (V) | at least 0.15 | 0.148 | 0.110 | 0.186 | open |
| THD at 1.08 V, 85 C (%) | at most 1 | 4.39 | 6.15 | 3.24 | open |

In the last three rows the column names the process corner, run at 1.08 V and 85 C. The design notes explain the THD and headroom misses, and the design review lists how each planned risk is covered.

## Build and test

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 and xschem, with the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- Python 3 with numpy, spicelib and pytest (requirements.txt).

```
make netlists    # xschem netlists of the leaves into build/netlist
make main        # the channel's ac and pulse benches at tt
make test        # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command, and `.ci/run` installs the Python packages, builds the netlists, prints signoff/pending and runs it.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. It must turn a passing row into a failing one.

| fault | row it must fail | result in the last run |
|---|---|---|
| one unit missing from the overload R_f string (outp side) | step | caught: 23.8 to 24.1 dB over the 30 samples |
| CMFB error amplifier inputs swapped | main | caught: 94.6 to 110.7 dB pulse error |

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells |
| spice | metia_channel |
| benches | ngspice testbench decks |
| metia | measurement scripts that read the benches' raw files |
| tools | loop_break.py, which opens the core's differential loop for the stab bench |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | pytest cases, with own decks in tests/cases |
| doc | design notes and the design review |
