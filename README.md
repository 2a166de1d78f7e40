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

Every figure below comes from `signoff run signoff/comtrah.toml` on this landing, simulated on the schematic (no layout is extracted yet), with each corner at the trim code that it picks at 27 C. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, high resistors and capacitors) and ff_hot (1.89 V, 70 C, low resistors and capacitors).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| settle_tt, settle: error 10 ns into hold, full-scale step | 0.49 mV max | 0.0041 mV | 0.122 mV | 0.0007 mV | met |
| sfdr at -1 dBFS, 19.06 MHz | 60 dB min | 82.7 dB | 69.2 dB | 80.3 dB | met |
| sfdr_mismatch, 5 samples at tt | 60 dB min | 82.3 to 82.9 dB in 4 samples, sample 3 stopped by the 5 mV common-mode check (5.8 mV) | | | open |
| ota_gain | 70 dB min | 87.6 dB | 90.5 dB | 82.7 dB | met |
| feedthrough, full-scale 19.06 MHz in hold | -65 dB max | -77.5 dB | -78.8 dB | -76.8 dB | met |
| bias_trim, 20 samples at 27 C | 5 % max | 2.70 % worst | 3.14 % worst | 2.60 % worst | met |
| bias_spread before trim, 60 samples (printed) | | -3.0 to 3.5 % | -25.3 to -19.6 % | 34.3 to 41.8 % | printed |
| bias_drift 0 to 70 C at the trimmed code (printed) | | 30.3 to 32.7 % over all 60 samples | | | printed |
| power at 40 MS/s | 5 mW max | 3.40 mW | | | met |
| loop_pm, main loop in hold | 60 deg min | 81.9 deg | 87.9 deg | 76.7 deg | met |
| cm_pm | 45 deg min | 101.7 deg | 106.0 deg | 101.6 deg | met |
| boost_n_low, boost_n_high | 1 min | 3.02, 3.38 | 3.11, 3.25 | 2.67, 3.58 | met |
| boost_p_low, boost_p_high | 1 min | 2.04, 5.00 | 2.10, 4.83 | 1.82, 5.26 | met |
| boost_n_cm_pm, boost_p_cm_pm | 45 deg min | 84.5, 87.5 deg | 84.1, 87.5 deg | 86.7, 88.0 deg | met |
| startup after a 10 us ramp, 0 C and 70 C | 5 us max | 0 us (settled before the ramp ends) | 0 us | 0 us | met |
| startup_off, 0 C and 70 C | 1 % max | 0.016 % worst | 0.008 % worst | 0.023 % worst | met |
| noise in hold, .noise estimate with sampled kT/C (stretch) | 250 uV max | 244 uV | 253 uV | 265 uV | missed, gates nothing |
| next_stage_phase: p2a falls before p2 (project row) | 0.1 ns min | 0.23 ns | 0.27 ns | 0.19 ns | met |
| bench_trim: test-pin current at each testbench's code (project row) | 19.3 to 20.7 uA | 20.01 uA | 20.39 uA | 19.64 uA | met |
| sndr and model_sfdr (model) | 59 dB min, 3 dB max | | | | not built |

The settle row names the extracted core, which is not drawn yet, so it is judged on the schematic until the layout of ota lands. The feedthrough figure rests on an estimate of 5 fF between the input and node s of each S1, because the schematic has no other path from the input to the held node.

## Getting started

The tools below must be on the machine, with the SKY130 PDK at `$PDK_ROOT/sky130A`:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs every bench over the corners and holds each figure to its limit |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf cells |
| Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`) | measurement code and its tests |

Two commands cover normal use:

```
make          # netlists every cell and runs the settling testbench at tt, printing error_mv
make test     # unit tests, the check of typed-out schematics, and the whole signoff run
```

The last line of `signoff run signoff/comtrah.toml` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `.ci/run` prints. While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner, and `make design-runs` runs the operating-point, clock and switch design runs. `make crossings` runs the shortest testbenches of every block once at the five crossings of process, supply, temperature and passives, outside CI, and tabulates them in build/crossings/.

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

The bias current is trimmed once, at 27 C. The procedure (`python/comtrah/trim.py`) reads ibias_test at the 16 codes and picks the code whose reading is nearest 20 uA. Every testbench of the T&H and of the OTA picks its own code the same way at 27 C before it runs at its corner (`benches/trim_code.spice`), so each corner runs at the code a trimmed part would have.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (ota with boost_n, boost_p and cmfb, bias, tg_in, tg_fb, tg_rst, tg_cm, clkgen). The schematics are typed out by the Python scripts beside them from their size tables, and `make typed` checks that they match |
| layout/ | the Magic script that draws ota (`make layout`), the KLayout script of its figure, the sum of extracted wire capacitance per net and its split into device cells and routing (`make cap-split`), described in doc/layout.rst |
| spice/comtrah.spice | the top, hand-written SPICE above the leaf cells, with estimated wire loads |
| benches/ | ngspice testbenches, their post-processing scripts and fixtures |
| python/comtrah/ | measurement code: waveform reading, settling error, spectrum and SFDR, trim search |
| tests/ | unit tests of the measurement code, on synthetic inputs in tests/cases/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| crossings/ | the crossing corners in a configuration of their own, outside signoff/ so that CI does not run them, and the script that tabulates their runs |
| doc/ | design notes, design review and run times |
