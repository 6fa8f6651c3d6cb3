# puttank

puttank is a 2.5 GHz LC VCO hard macro for the transmit PLL of a 5 Gb/s half-rate serial link on
IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V, 0 to 85 C) on sg13_lv devices only. A complementary
cross-coupled pair drives a tank made of an off-core 2 nH-per-side coil, a 4-bit switched MIM band
bank and the tuning network, in which each accumulation-mode MOS varactor sits behind a cap_cmim
coupling capacitor that narrows the range and lowers Kvco. A CML buffer carries the clock to the
serializer, and a TSPC divide-by-16 feeds the calibration logic. At start-up the logic picks the band
code, then counts the divided clock at two clamp levels of vtune and trims the varactor gate bias
vvar, which scales Kvco, so that Kvco stays inside 70 to 150 MHz/V at every corner.

```
                 vdd                                          vddd
                  |                                             |
   iref --> [bias] --vtg/vbp--> [pair] ---+--- tp/tn ---+--> [buffer] --> outp, outn
    en  -->   |   --vvar------> [tuning] -+             |        |
  clamp -->   +---------------> (gate bypass)           |        +--> [divider] --> div
  trim[3:0] -> (vvar ladder)    [bank] ---+  [coil]     |
  band[3:0] ------------------> bank                    |  (off core)
  vtune <---------- [clamp] (0.5 or 0.3 vdd while clamp is high, by level) +--- varactor wells
```

The core is three drawn cells: the pair, the tuning network and the band bank. The tank devices (the
cross-coupled pair and the varactors) are simulated on the kit's RF card (rfmode=1), the varactors as
56 single-finger instances. Every block is a SPICE subcircuit under `spice/`, one block a file;
`spice/tuning.spice` is typed out by `tools/tuning_cell.py`, and the others are hand-written.
`layout/core.py` draws the core.

## Results

Figures come from the `signoff run` of both configurations in the `.ci/run` of commit 0458669 on a clean
clone with an empty HOME on 2026-12-27 (`SIGNOFF PASS core`, and `SIGNOFF PASS puttank` with all 34
rows met; the two stretch rows are missed and gate nothing). `doc/datasheet.md` carries the same figures with their margins, the tuning curves, the phase-noise
estimate and power by block. Each row holds its worst over the corners tt, ss_hot, ss_cold and ff_cold,
or over 10 fixed-seed mismatch samples where the row says so. Every bench simulates the drawn pair,
tuning network and bank through their extracted view, with the bias, buffer, divider, clamp and coil
from their schematics, since those are not drawn; signoff's table calls such rows "on the schematic"
because not every cell is drawn. The source column says extracted core for such rows. The phase noise
is an estimate by Leeson's form with the slow sources weighted by measured frequency slopes, since
ngspice has no periodic noise analysis (phase noise note). The Kvco, vtune, phase-noise and pushing
rows run at the band code and trim that the model's calibration picks at each corner: codes 6, 7, 6
and 5 at trims 5, 5, 1 and 8 at tt, ss_hot, ss_cold and ff_cold.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_typical: divide ratio, whole macro | 15.99 to 16.01 | 16.000 | tt | extracted core | met |
| function: margin of 2.5 GHz inside the range | at least 0 MHz | 138.0 MHz | ff_cold | extracted core | met |
| startup: safety factor, trims 0, 8 and 15 | at least 2 | 2.274 | ss_hot, trim 15 | extracted core | met |
| startup_mismatch | at least 2 | 2.880 | tt, 10 samples | extracted core | met |
| amplitude: differential peak at the buffer input, trims 8 and 15 | at least 0.6 V | 0.852 V | ss_hot | extracted core | met |
| amplitude_mismatch | at least 0.6 V | 1.001 V | tt, 10 samples | extracted core | met |
| kvco_min: least slope of the 0.1 V steps of vtune from 0.4 to 0.8 V, at the model's code and trim | at least 70 MHz/V | 71.6 MHz/V | ss_cold (72.1 at tt, 72.8 at ss_hot, 72.7 at ff_cold) | extracted core | met |
| kvco_max: greatest slope of the same steps | at most 150 MHz/V | 146.0 MHz/V | ff_cold | extracted core | met |
| vtune_at_target | 0.3 to 0.9 V | 0.580 to 0.642 V | ss_cold, ss_hot | extracted core | met |
| phase_noise (estimate) | at most -108 dBc/Hz | -108.14 dBc/Hz | ff_cold (-110.63 at tt, -112.25 at ss_hot, -112.32 at ss_cold) | extracted core | met |
| power | at most 8.5 mW | 7.34 mW | tt | extracted core | met |
| calibration_yield: 500 draws of k, 3.3% sigma | at least 99% | 99.8% | ff_cold (100% elsewhere) | model | met |
| agreement: 16 codes at vtune 0.6 V | at most 0.4% | 0.112% | ss_cold | model against extracted core | met |
| logic_bench: calibration testbench, reset test, d_cosim run | no failure | 0 | one corner | RTL | met |
| logic_slack: setup and hold, slow and fast, 5% derate | at least 0 ns | 0.102 ns | fast, hold | routed logic | met |
| logic_route: violations after detailed routing | none | 0 | | routed logic | met |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -108.14 dBc/Hz | ff_cold | extracted core | missed |
| pushing (stretch) | at most 30 MHz/V | 282.6 MHz/V | ss_cold | extracted core | missed |

Rows of the project's own configuration, from the design review:

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| coverage_top: code 0 at vtune 0.85 V, at the picked trim | at least 2.61 GHz | 2.621 GHz | ff_cold | extracted core | met |
| coverage_bottom: code 15 at vtune 0.35 V, at the picked trim | at most 2.39 GHz | 2.305 GHz | ff_cold | extracted core | met |
| coverage_bottom_hot_low: the same at ff, 85 C, vdd 1.08 V, trim 8 | at most 2.39 GHz | 2.376 GHz | ff_cold at 85 C, 1.08 V | extracted core | met |
| slope_error: model's difference between the clamp taps against the transistors | within ±1% | +0.92% | ss_hot (+0.64 tt, +0.17 ss_cold, -0.21 ff_cold) | model against extracted core | met |
| count_state: the taps' difference counted with clamp high against the settled loop state, at the picked code and trim | within ±1% | +0.47% | ff_cold (+0.13 tt, -0.09 ss_hot, -0.23 ss_cold) | extracted core | met |
| trim_error: model at trim 15 against the transistors | within ±0.4% | +0.077% | tt | model against extracted core | met |
| swing_law: model swing against transistors at codes 0, 7, 15 | at most 5% | 0.34% | ff_cold | model against extracted core | met |
| clamp_error after 2 us, both taps | at most 10 mV | 2.36 mV | ss_cold | extracted core | met |
| settle_tail, 2 us after en | at most 1% | 0.040% | ss_cold | extracted core | met |
| settle_vvar, 2 us after en, trim stepped 0 to 15 | at most 10 mV | 0.46 mV | ss_cold | extracted core | met |
| settle_gate, 2 us after en, trim stepped 0 to 15 | at most 10 mV | 2.66 mV | ss_cold | extracted core | met |
| idle_current, en low | at most 5 uA | 0.55 uA | ss_hot | extracted core | met |
| idle_divider, en low | no toggle | 0 | all | extracted core | met |
| output_swing, each of outp and outn | at least 0.3 V pp | 0.383 V | ss_hot | extracted core | met |
| output common mode | 0.75 to 1.15 V | 0.840 to 1.067 V | ss_hot, ff_cold | extracted core | met |
| output duty cycle | 47 to 53% | 49.97 to 50.06% | ss_hot, ff_cold | extracted core | met |

Both Kvco rows read the slope of each 0.1 V step of vtune from 0.4 to 0.8 V. The slope at a single
point runs further out near both ends of the window, so a loop designed to these figures must allow
for more at 0.4 V and less at 0.8 V.

The trim holds both Kvco rows at every corner at the model's pick: the transistors' count difference
between the clamp taps lands at 404 to 412 counts against the target of 410, kvco_min keeps 2.2% at
ss_cold and kvco_max 2.7% at ff_cold. The calibration counts with clamp high, where the varactor gates
sit at vvar through 69 kOhm of their resistors, and count_state holds that count to the loop's state.
The tuning note gives the study, the budget, the attempts and the counting state, and the pending list
the open rows.

The crossings (ss with 1.32 V at 0 C, ff with 1.08 V at 85 C, and the passives against the
transistors) are recorded in `doc/notes/crossings.md`. The tuning bench holds both Kvco rows at all
four of them, with kvco_min at least 70.8 MHz/V and kvco_max at most 145.2 MHz/V (tools/crossings.toml,
commit c5c278b). There count_state reads +1.05% at ff with wcs passives and slope_error up to +1.81%,
which the pending list carries.

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI
prints. Both configurations simulate the drawn pair, tuning network and bank through their
extracted view, and the bias, buffer, divider, clamp and coil through their schematics, since those
are not drawn. The view is Magic's extraction with the parallel fingers of each device folded into
one instance with m (`make views`, layout note). `signoff/core.toml` holds the cells to the kit's
DRC deck and LVS and runs the start-up row on them.

Four planted faults run in CI, each a patch that signoff applies to a copy, and the CI run above
passed all four (faults check of each configuration).

| patch | configuration | what it plants | must fail |
|---|---|---|---|
| `tests/faults/pair_gate_on_own_rail.patch` | core | the NMOS gates of the pair on their own drains, in the layout script | LVS |
| `tests/faults/pmos_coupling_same_side.patch` | puttank | the PMOS coupling capacitors from the same side of the tank, in the layout script and the schematic, so LVS still matches | startup |
| `tests/faults/coil_half_mistyped.patch` | puttank | one half of the coil entered as 2.2 nH, which moves the model's L | calibration_yield |
| `tests/faults/neighbour_compare_reversed.patch` | puttank | the neighbour compare of the calibration logic taken the wrong way | logic_bench |

The coil fault's faulted run read a calibration yield of 95.4% at ff_cold (`signoff sim
signoff/puttank.toml calibration --corner ff_cold --samples 0 -j 1` on a patched copy), and the logic
fault's 77 failures. A fifth patch, `tests/faults/law_without_r.patch`, drops the coil's series R from the model's
law, and the unit test of the law (`tests/test_model.py`, a Q 5 tank of 2 nH, 2.0 pF and 6.28 Ohm at
2.466 GHz) must fail on it.

## Model and calibration logic

`model/` is a real-number SystemVerilog model of the macro (law, divider, clamp), with its parameters for
one corner written by `puttank/model.py` from block runs of the drawn and schematic cells: AC runs of the
bank, coil and wire loads, and transients of the tuning network, pair and buffer input driven at four
swings, with the tank's third and fifth harmonics found by a balance on the same blocks and the tank's
common mode at 2 f and 4 f carried into them (model note). A trim state is a shift of the tuning table's
vtune axis by the bias block's own step, and the clamp's two taps come from a DC run of the clamp. The
block runs of a corner are made once in a sign-off run and shared by its benches. The agreement bench holds the model to 16 core-and-buffer transients a
corner, the calibration bench runs the calibration logic in Icarus against the model over 500 draws of
k, and the tuning, phase-noise and pushing benches take their code and trim from that calibration with
k = 1.

`rtl/puttank_cal.sv` is the calibration logic (logic note). The logic bench runs its self-checking
testbench and reset test in Icarus, and one d_cosim run in ngspice against an XSPICE VCO and divider.
`benches/flow.sh` runs it through OpenROAD-flow-scripts on ihp-sg13g2 at the slow and fast corners with
a 5% derate, routed (flow note); the flow's `make lvs` is not used, since it fails as installed.

The specification also asks for two rule scripts of the project's own (LU.b and the wide-line
spacing rules). They are not written. signoff's DRC runs the kit's deck, whose latch-up table holds
LU.b and whose Metal tables hold the wide-line spacing rules, and the project writes no check that
signoff makes. The pending list keeps this as its own row. The deck's wide-line checks measure with
shielding, so they do not report a space that faces a wide part where its edge lies on the line's
own edge. Run without shielding (KLayout's transparent option) at commit 46209e8, in a run not kept in
the project, the same rules report nothing on the three drawn cells and the core.

## Drawn core

| cell | area | DRC | LVS |
|---|---|---|---|
| pair | 9841.3 um2 | clean | matched |
| tuning | 9677.9 um2 | clean | matched |
| bank | 4363.7 um2 | clean | matched |

The areas are signoff's CELL.area_um2 from the `signoff run signoff/core.toml` of the CI run above,
which ended SIGNOFF PASS core. The pair halves are interdigitated in
common centroid with end dummies, the two sides of the tuning network mirror each other about the
tank axis, and each bit of the bank has its units in mirror pairs about the centre of a 16-slot
column. `doc/core.png` shows the core, and `doc/notes/layout.md` the rail estimate.

![drawn core](doc/core.png)

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd | supply | 1.2 V | core, bias, buffer, clamp |
| vddd | supply | 1.2 V | divider, bank drivers, clamp control |
| vss | ground | 0 V | one substrate tie net |
| iref | input | 100 uA | reference current; the pin sits 0.25 V above the reference diode's Vgs, 0.88 V at tt and 0.98 V at ss_hot, so the source needs 0.1 V of headroom there |
| vtune | input | 0 to 1.2 V | from the loop filter, released while clamp is high |
| en | input | vddd logic | enables bias and divider; with en low, vdd and vddd draw only leakage, iref still sinks the reference current, and div is static |
| clamp | input | vddd logic | holds vtune at a tap of the clamp's ladder and bypasses the bias filters and all but 69 kOhm of each varactor gate resistor |
| level | input | vddd logic | tap of the clamp: vdd/2 when low, 0.3 vdd when high |
| b0 to b3 | input | vddd logic | band code, b3 is the MSB; frequency falls as the code rises |
| t0 to t3 | input | vddd logic | trim code of vvar, t3 is the MSB; each step raises vvar by about 12.7 mV and the slope by about 3%, and code 8 is the middle |
| outp, outn | output | CML | at least 0.3 V peak-to-peak each, common mode 0.75 to 1.15 V, duty cycle 47 to 53% into 50 fF |
| div | output | vddd CMOS | output frequency divided by 16, into 20 fF |

## Using it

Two commands cover normal work:

```
make typical       # the whole macro on transistors at the typical corner
make check         # the layout, the tests (pytest), then signoff run on signoff/core.toml and signoff/puttank.toml
```

`make sim BENCH=startup CORNER=ss_hot` runs one bench at one corner, `make layout` builds the GDS of
the core under `build/gds`, `make views` extracts the drawn cells into the view under `build/views`
that the benches simulate, `make png` remakes `doc/core.png`, `make tables` remakes the gm/ID and
delay tables under `tables/`, and `make curves` remakes the tuning curves under `doc/curves/` (208
transients, not part of CI). The curves at tt in `doc/curves/tuning_tt.png` and
`doc/curves/tuning_tt.csv` come from `make curves` on 2026-12-26 (commit 1731518's cells, the 8 um
ladder junction and the drawn view with its shared diffusion), at the middle trim (8), the rig's default.
They were not made again after the ladder's steps grew from 3 to 4 um (tuning note, attempt 12), which
raised the middle trim's vvar at tt from 0.889 to 0.918 V, nor after the varactor gate lines were
shortened for the bypass tap, which raised D at tt by about 2%, so they show the earlier cells. Curves
at the other corners are not made.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45
(with its XSPICE d_cosim and the ivlng library), the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13,
Yosys, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, Python 3.11
with numpy, pytest, gdstk and KLayout's module (`$PYTHON_EXE`, or python3 with the klayout package), and
matplotlib for the curves and the datasheet plots. The last line
of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice | one block a file; `core.spice` and `puttank.spice` are the levels above |
| layout | the script that draws the core, and the picture script |
| benches | ngspice decks and the command benches that print the figures |
| puttank | Python product code: waveform extractor, ngspice runner, oscillator runs, the model's block runs |
| model | the real-number SystemVerilog model of the macro, one module a file |
| rtl | the calibration logic |
| flow | the OpenROAD-flow-scripts configuration and scripts for the calibration logic |
| signoff | the sign-off configurations, the locked limits (unchanged copies) and the pending list |
| tables | gm/ID and FO4 tables, generated by `tools/gmid.py` |
| tools | table, curve and tuning-netlist generators, and configurations for block design runs and the crossings |
| tests | pytest tests, the logic's testbenches in `tests/logic`, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | datasheet, design review table, design notes and curves |

## Budgets

Power at tt from the whole bench is 7.34 mW (limit 8.5 mW): 4.74 mW in the core's tail (3.95 mA,
start-up bench), 1.80 mW in the bias, buffer, clamp and the buffer's dummy load, 0.71 mW on vddd in the
divider and bank drivers, and 0.09 mW in the reference (datasheet, power).

CPU time of each ngspice run, as the benches print it (`cpu_s_NAME`), least to greatest over the four
corners, from the CI run of commit 0458669, with many runs sharing the cores. A run repeated at the
sign-off options after a lost step prints the CPU time of its second run only.

| run | CI | budget |
|---|---|---|
| amplitude bench, one macro a run, three runs side by side | 42 to 76 s a run | 30 s a core-and-buffer transient: missed |
| pushing bench, one deck of two macros | 138 to 175 s | |
| whole bench, one macro (6 ns first run, 80 ns measured run) | 130 to 365 s a run, two runs a corner | 120 s a whole-macro transient: missed at every run |
| agreement bench, one core-and-buffer transient a code (16 a corner) | the largest of each corner 40.2 to 82.4 s | 30 s a core-and-buffer transient: missed |
| model block runs (DC, AC, driven and harmonic decks), made once a corner and shared by the agreement, calibration, tuning, phase-noise and pushing benches | 240 to 279 s a corner | |
| tuning bench, twelve runs of one macro after the model's runs | 39 to 98 s a run | |
| tuning bench, two counted runs with clamp high (6 ns first run, two 20 ns pull runs, 30 ns measured run) | 144 to 192 s a run | |
| phase noise bench, the offset deck of five cores with buffer | 224 to 302 s | |
| flow bench, ORFS | 240 s of CPU, 317 s of wall time | |
| the whole `.ci/run` | 38 minutes 30 s of wall time (CPU total not taken) | 30 minutes on 8 cores: missed |

The oscillator runs take reltol 1e-3 and the folded view of the drawn cells. The code 0 runs at
ff_cold lose the step at that tolerance and run again at the sign-off options. The counted runs take
about 23 CPU-minutes. This run missed the 30-minute aim by 8.5 minutes, and the pending list carries
it as cpu_budget. The ends of the ranges above lie 7 to 75% above those of the CI run of a8c0243 (29
minutes 2 s), whose circuits differ only by the trim MIMs' 50 nm shift and whose benches make the same
runs. On the same host and day, the tuning bench at tt, run alone, took 6 minutes 5 s and 237.5 s of
block runs on commit 9a835ad (the circuits of a8c0243) and 5 minutes 56 s and 224.9 s on the layout of
0458669, so the host ran slower than on 2026-12-26 and the change added no runs. Single runs over
their budget remain.
