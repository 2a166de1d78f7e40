# Comtrah

Comtrah is the input track-and-hold of a 10-bit, 40 MS/s pipelined ADC in the receive channel of a wearable ultrasound patch, on SKY130 at 1.8 V. It is a fully differential flip-around switched-capacitor circuit with bottom-plate sampling. The amplifier is a folded-cascode OTA whose cascodes are regulated by two gain-boost amplifiers, with a switched-capacitor CMFB, a trimmed constant-gm bias and a transistor-level non-overlapping clock generator. Its main figure is a full-scale step settled to half an LSB (0.49 mV) 10 ns into the 12.5 ns hold phase.

```
             S1 tg_in (p1)      Cs 1 pF         x+
 vinp ──R──o/ o──┬── s+ ──||────────┬───────────── inn ┐
                 │                  └─o/ o─ voutp      │  ota: folded cascode,   outp ──┬── voutp ── next stage
                 └──o/ o── voutp    S3 tg_rst (p1a)    │  boost_n, boost_p,      outn ──┼── voutn ── (1 pF per side)
                   S2 tg_fb (p2)                 x- ── inp ┘  SC CMFB               │
 vinn ── (mirror image of the p side)                                               │
 clk ── clkgen ── p1, p1a, p2, p2a and complements (to the switches and out)        │
 trim[3:0] ── bias ── vbn vbp vcn vcp (to ota), ibias_test                         │
```

The OTA is defined by outp - outn = A (inp - inn), so x+ drives inn and both S3 (track) and S2 (hold) close negative loops. Hold starts at the falling edge of clk, and the 10 ns settling time counts from that edge.

## Results

The figures below come from `signoff run signoff/comtrah.toml` on this landing, in which every testbench simulates the extracted layout of ota (capacitance only) and the schematics of the other cells, with each corner at the trim code that it picks at 27 C. The column "ota schematic" gives the same testbenches with ota as its schematic (`signoff sim signoff/comtrah.toml BENCH --schematic --samples 0`), worst of the three corners. The bias rows run the bias cell alone, which is not drawn, so they are schematic figures. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, high resistors and capacitors) and ff_hot (1.89 V, 70 C, low resistors and capacitors).

| Row | Limit | tt | ss_cold | ff_hot | ota schematic | Status |
|---|---|---|---|---|---|---|
| settle_tt, settle: error 10 ns into hold, full-scale step | 0.49 mV max | 0.010 mV | 0.174 mV | 0.037 mV | 0.159 mV | met, extracted |
| settle_input_cm: input common mode at vcm - 0.1 V and vcm + 0.1 V | 0.49 mV max | | 0.163, 0.173 mV | | 0.161, 0.152 mV | met, extracted |
| sfdr at -1 dBFS, 19.06 MHz | 60 dB min | 80.3 dB | 79.6 dB | 81.4 dB | 86.7 dB | met, extracted |
| sfdr_input_cm: input common mode at vcm - 0.1 V and vcm + 0.1 V | 60 dB min | | 77.7, 80.4 dB | | 93.9, 89.8 dB | met, extracted |
| sfdr_mismatch, 5 samples at tt | 60 dB min | 79.6 to 83.7 dB | | | not run | met, extracted |
| ota_gain | 70 dB min | 89.8 dB | 92.7 dB | 85.1 dB | 85.0 dB | met, extracted |
| feedthrough, full-scale 19.06 MHz in hold | -65 dB max | -76.3 dB | -77.6 dB | -75.7 dB | -75.8 dB | met, extracted |
| power at 40 MS/s | 5 mW max | 4.26 mW | | | 4.22 mW | met, extracted |
| loop_pm, main loop in hold | 60 deg min | 82.2 deg | 87.1 deg | 78.2 deg | 82.0 deg | met, extracted |
| cm_pm | 45 deg min | 94.5 deg | 97.5 deg | 94.3 deg | 93.7 deg | met, extracted |
| boost_n_low, boost_n_high | 1 min | 1.96, 3.48 | 1.96, 3.44 | 1.72, 3.70 | 3.56, 2.38 | met, extracted |
| boost_p_low, boost_p_high | 1 min | 1.88, 3.64 | 1.88, 3.59 | 1.72, 3.70 | 2.62, 3.16 | met, extracted |
| boost_n_cm_pm, boost_p_cm_pm | 45 deg min | 79.6, 79.3 deg | 82.8, 80.1 deg | 77.1, 79.0 deg | 68.2, 77.7 deg | met, extracted |
| noise in hold, .noise estimate with sampled kT/C (stretch) | 250 uV max | 249.6 uV | 252.4 uV | 275.1 uV | 282.1 uV | missed, gates nothing |
| bias_trim, 20 samples at 27 C | 5 % max | 2.70 % worst | 3.14 % worst | 2.60 % worst | | met, schematic |
| bias_spread before trim, 60 samples (printed) | | -3.0 to 3.5 % | -25.3 to -19.6 % | 34.3 to 41.8 % | | printed, schematic |
| bias_drift 0 to 70 C at the trimmed code (printed) | | 30.5 to 32.7 % | 30.3 to 32.3 % | 31.0 to 32.7 % | | printed, schematic |
| startup after a 10 us ramp, 0 C and 70 C | 5 us max | 0 us | 0 us | 0 us | | met, schematic |
| startup_off, 0 C and 70 C | 1 % max | 0.016 % | 0.002 % | 0.098 % | | met, schematic |
| next_stage_phase: p2a falls before p2 (project row) | 0.1 ns min | 0.23 ns | 0.27 ns | 0.19 ns | | met, schematic |
| bench_trim: test-pin current at each testbench's code (project row) | 19.3 to 20.7 uA | 20.01 uA | 20.39 uA | 19.64 uA | | met, schematic |
| sndr and model_sfdr (model) | 59 dB min, 3 dB max | | | | | not built |

The drawn core is signed off on its own by `signoff run signoff/ota.toml` (kind analog): drc and lvs clean, pex, and ota_gain on the extracted ota of 89.8, 92.7 and 85.1 dB at the three corners (SIGNOFF PASS). Its layout, 233 um by 154 um, is described in doc/layout.rst.

![ota layout](doc/ota_layout.png)

The figures of the track-and-hold run are listed as simulated on the schematic by signoff, because the cells other than ota are not drawn. The feedthrough figure rests on an estimate of 5 fF between the input and node s of each S1, because the schematic has no other path from the input to the held node. With 15 fF the row reads about 9.5 dB higher and still holds (doc/crossings.rst). Each block's shortest testbenches were run at five crossings of process, supply, temperature and passives outside CI, with the figures in doc/crossings.rst.

## Getting started

The tools below must be on the machine, with the SKY130 PDK at `$PDK_ROOT/sky130A`:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs every bench over the corners and holds each figure to its limit |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| Magic | the layout of ota, drawn by its script |
| KLayout's Python module (`$PYTHON_EXE`) | the figure of the layout (`make layout-png`) |
| Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`) | measurement code and its tests |

Two commands cover normal use:

```
make          # netlists every cell, draws ota and runs the settling testbench at tt on its extracted netlist
make test     # unit tests, the check of typed-out schematics, and both whole signoff runs
```

The last line of each `signoff run` (signoff/ota.toml for the drawn core, then signoff/comtrah.toml for the whole track-and-hold) is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `.ci/run` prints. While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner, and `make design-runs` runs the operating-point, common-mode gap, clock and switch design runs. `make crossings` runs the shortest testbenches of every block once at the five crossings of process, supply, temperature and passives, outside CI, and tabulates them in build/crossings/.

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| vinp, vinn | input | common mode vcm within 0.1 V, 0.25 V peak each side at full scale | analog input |
| voutp, voutn | output | common mode vcm, 0.25 V peak each side | held output, valid during hold |
| clk | input | 0 to VDD square wave, 40 MHz, 50 % duty | high for track, low for hold |
| vcm | input | VDD/2 | common-mode reference |
| trim[3:0] | input | static CMOS levels | bias trim code, binary, code 8 nominal |
| ibias_test | output | sinks a 1:1 copy of the reference current, pin between 0.3 V and 1.5 V | trim measurement |
| p1, p1b, p2, p2b, p2a, p2ab | output | CMOS levels | phases for the next stage. p2a falls before p2, so the next stage samples on its bottom plate before p2 opens |
| vdd, vss | supply | 1.71 V to 1.89 V, 0 V | |

## Trim

The bias current is trimmed once, at 27 C. The procedure (`comtrah/trim.py`) reads ibias_test at the 16 codes and picks the code whose reading is nearest 20 uA. Every testbench of the T&H and of the OTA picks its own code the same way at 27 C before it runs at its corner (`benches/trim_code.spice`), so each corner runs at the code a trimmed part would have.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (ota with boost_n, boost_p and cmfb, bias, tg_in, tg_fb, tg_rst, tg_cm, clkgen). The schematics are typed out by the Python scripts beside them from their size tables, and `make typed` checks that they match |
| layout/ | the Magic script that draws ota (`make layout`), the KLayout script of its figure, the sum of extracted wire capacitance per net and its split into device cells and routing (`make cap-split`), described in doc/layout.rst |
| spice/comtrah.spice | the top, hand-written SPICE above the leaf cells, with estimated wire loads |
| benches/ | ngspice testbenches, their post-processing scripts and fixtures |
| comtrah/ | measurement code: waveform reading, settling error, spectrum and SFDR, trim search |
| tests/ | unit tests of the measurement code and of the loop testbench's netlist split, on inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two signoff configurations (comtrah.toml for the track-and-hold, ota.toml for the drawn core), their locked limits and the pending list |
| crossings/ | the crossing corners in a configuration of their own, outside signoff/ so that CI does not run them, and the script that tabulates their runs |
| doc/ | design notes, design review, layout, crossings and run times |
