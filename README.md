# puttank

puttank is a 2.5 GHz LC VCO hard macro for the transmit PLL of a 5 Gb/s half-rate serial link on
IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V, 0 to 85 C) on sg13_lv devices only. A complementary
cross-coupled pair drives a tank made of an off-core 2 nH-per-side coil, a 4-bit switched MIM band
bank and the tuning network, in which each accumulation-mode MOS varactor sits behind a cap_cmim
coupling capacitor that narrows the range and lowers Kvco. A CML buffer carries the clock to the
serializer, and a TSPC divide-by-16 feeds the calibration counter, which picks the band code at
start-up.

```
                 vdd                                          vddd
                  |                                             |
   iref --> [bias] --vtg/vbp--> [pair] ---+--- tp/tn ---+--> [buffer] --> outp, outn
    en  -->   |   --vvar------> [tuning] -+             |        |
  clamp -->   |                 [bank] ---+  [coil]     |        +--> [divider] --> div
                                   ^        (off core)  |
  band[3:0] -----------------------+                    |
  vtune <---------- [clamp] (vdd/2 while clamp is high) +--- varactor wells
```

The core (pair, tuning network and bank) is the part that will be drawn. Every block is a
hand-written SPICE subcircuit under `spice/`, one block a file.

## Results

Figures come from the `signoff run signoff/puttank.toml` of a `.ci/run` in a clean clone on
2026-12-25, on the schematic (no layout is drawn yet), worst over the corners tt, ss_hot, ss_cold and ff_cold, and over 10 fixed-seed mismatch samples where the
row says so. The phase noise is an estimate by Leeson's form, since ngspice has no periodic noise
analysis.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_typical: divide ratio, whole macro | 15.99 to 16.01 | 16.000 | tt | met |
| function: margin of 2.5 GHz inside the range | at least 0 MHz | 175.4 MHz | ff_cold | met |
| startup: safety factor | at least 2 | 2.066 | ss_hot | met |
| startup_mismatch | at least 2 | 2.635 | tt, 10 samples | met |
| amplitude: differential peak at the buffer input | at least 0.6 V | 0.773 V | ss_hot | met |
| amplitude_mismatch | at least 0.6 V | 0.914 V | tt, 10 samples | met |
| kvco_min | at least 70 MHz/V | 51.3 MHz/V | ff_cold | missed, pending |
| kvco_max | at most 150 MHz/V | 225.1 MHz/V | ss_hot | missed, pending |
| vtune_at_target | 0.3 to 0.9 V | 0.537 to 0.669 V | all | met at the bench's own code |
| phase_noise (estimate) | at most -108 dBc/Hz | -102.1 dBc/Hz | ss_hot | missed, pending |
| power | at most 8.5 mW | 5.34 mW | tt | met |
| calibration_yield, agreement, logic_bench, logic_slack, logic_route | | | | not built, pending |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -102.1 dBc/Hz | ss_hot | missed |
| pushing (stretch) | at most 30 MHz/V | 98.9 MHz/V | ss_cold | missed |

Rows of the project's own configuration, from the design review:

| row | limit | worst | where | status |
|---|---|---|---|---|
| coverage_top: code 0 at vtune 0.85 V | at least 2.61 GHz | 2.709 GHz | ss_cold | met |
| coverage_bottom: code 15 at vtune 0.35 V | at most 2.39 GHz | 2.383 GHz | ff_cold | met |
| clamp_error after 2 us | at most 10 mV | 3.4 mV | ss_cold | met |
| settle_tail, 2 us after en | at most 1% | 0.0% | all | met |
| settle_vvar, 2 us after en | at most 10 mV | 0.0 mV | all | met |
| idle_current, en low | at most 5 uA | 0.14 uA | ff_cold | met |
| idle_divider, en low | no toggle | 0 | all | met |
| output_swing, each of outp and outn | at least 0.3 V pp | 0.380 V | ss_hot | met |
| output common mode | 0.75 to 1.15 V | 0.842 to 1.070 V | ss_hot, ff_cold | met |
| output duty cycle | 47 to 53% | 49.94 to 50.06% | | met |

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI
prints.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd | supply | 1.2 V | core, bias, buffer, clamp |
| vddd | supply | 1.2 V | divider, bank drivers, clamp control |
| vss | ground | 0 V | one substrate tie net |
| iref | input | 100 uA | reference current; the pin sits at vvar, 0.85 V at tt and 0.98 V at ss_hot, so the source needs 0.1 V of headroom there |
| vtune | input | 0 to 1.2 V | from the loop filter, released while clamp is high |
| en | input | vddd logic | enables bias and divider; with en low only leakage flows and div is static |
| clamp | input | vddd logic | holds vtune at vdd/2 and bypasses the bias filters |
| b0 to b3 | input | vddd logic | band code, b3 is the MSB; frequency falls as the code rises |
| outp, outn | output | CML | at least 0.3 V peak-to-peak each, common mode 0.75 to 1.15 V, duty cycle 47 to 53% into 50 fF |
| div | output | vddd CMOS | output frequency divided by 16, into 20 fF |

## Using it

Two commands cover normal work:

```
make typical       # the whole macro on transistors at the typical corner
make check         # the tests (pytest), then signoff run on signoff/puttank.toml
```

`make sim BENCH=startup CORNER=ss_hot` runs one bench at one corner, `make tables` remakes the
gm/ID and delay tables under `tables/`, and `make curves` remakes the tuning curves under
`doc/curves/` (208 transients, about 10 minutes on 8 cores, not part of CI). The
curves at tt are in `doc/curves/tuning_tt.png` and `doc/curves/tuning_tt.csv`.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and matplotlib for the
curves. The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice | one block a file; `core.spice` and `puttank.spice` are the levels above |
| benches | ngspice decks and the command benches that print the figures |
| puttank | Python product code: waveform extractor, ngspice runner, oscillator runs |
| signoff | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| tables | gm/ID and FO4 tables, generated by `tools/gmid.py` |
| tools | table and curve generators, and configurations for block design runs |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design review table, design notes and curves |

## Budgets

Power at tt from the whole bench is 5.34 mW (limit 8.5 mW), with the tail at 2.64 mA, the buffer at
0.98 mA and the divider at 0.42 mA.

Wall times below are from the same `signoff run`, with eight runs sharing eight cores, so each is
longer than the run alone would take.

| run | wall time | budget |
|---|---|---|
| amplitude bench (two macros, 30 ns) | 48 to 63 s | 30 s a core-and-buffer transient |
| whole bench (two macros and an idle one, 180 ns) | 412 to 595 s | 120 s a whole-macro transient: missed |
| tuning bench (11 transients of one macro, 30 ns each) | 212 to 234 s | |
| phase noise bench | 24 to 26 s | |
| whole `signoff run` | 596 s for the spec check | 30 minutes on 8 cores |

The whole bench needs 20 divider cycles after settling, so each of its transients runs 180 ns, and
it keeps both ends of the range and the idle state in one run.
