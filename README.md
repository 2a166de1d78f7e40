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
 trim[3:0] ── bias ── vbn vbt vbp vcn vcp (to ota), ibias_test                     │
```

The OTA is defined by outp - outn = A (inp - inn), so x+ drives inn and both S3 (track) and S2 (hold) close negative loops. Hold starts at the falling edge of clk, and the 10 ns settling time counts from that edge.

## Results

RESULTS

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

The last line of `signoff run signoff/comtrah.toml` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `.ci/run` prints. While designing, `make sim BENCH=settle CORNER=ss_cold` runs one testbench at one corner, and `make design-runs` runs the operating-point, clock and switch design runs.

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
| spice/comtrah.spice | the top, hand-written SPICE above the leaf cells, with estimated wire loads |
| benches/ | ngspice testbenches, their post-processing scripts and fixtures |
| python/comtrah/ | measurement code: waveform reading, settling error, spectrum and SFDR, trim search |
| tests/ | unit tests of the measurement code, on synthetic inputs in tests/cases/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design notes, design review and run times |
