# puttank datasheet

puttank is a 2.5 GHz LC VCO hard macro for the transmit PLL of a 5 Gb/s half-rate serial link on IHP
SG13G2, on sg13_lv devices only, from 1.2 V (1.08 to 1.32 V, 0 to 85 C). A complementary
cross-coupled pair drives a tank of an off-core coil (2 nH and 6.28 Ohm per side), a 4-bit switched
MIM bank and a tuning network of accumulation-mode MOS varactors behind MIM coupling capacitors. A CML
buffer drives the serializer clock, and a divide-by-16 feeds the calibration logic, which picks the band
code at start-up and then hands vtune to the PLL.

Every figure below comes from the CI run of commit 945b753 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME, 28 minutes on 8 cores, `SIGNOFF PASS core` and `SIGNOFF OPEN puttank` with kvco_min the one row missed), unless its line names another run. The tables of rows and the plots were made from that run's `build/signoff` by `tools/datasheet.py` (`make datasheet`).

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd | supply | 1.2 V | core, bias, buffer, clamp |
| vddd | supply | 1.2 V | divider, bank drivers, clamp control |
| vss | ground | 0 V | one substrate tie net |
| iref | input | 100 uA | reference current; the pin sits 0.25 V above the reference diode's Vgs |
| vtune | input | 0 to 1.2 V | from the loop filter; released by the PLL while hold is high |
| en | input | vddd logic | enables bias and divider; with en low only leakage flows and div is static |
| clamp | input | vddd logic | holds vtune at vdd/2 and bypasses the bias filters and the varactor gate resistors |
| b0 to b3 | input | vddd logic | band code, b3 the MSB; frequency falls as the code rises |
| outp, outn | output | CML | into 50 fF each and the serializer's clock input |
| div | output | vddd CMOS | output frequency over 16, into 20 fF |

The calibration logic (`rtl/puttank_cal.sv`) sits beside the macro in the digital domain:

| port | direction | notes |
|---|---|---|
| clk_ref | input | 25 MHz reference |
| rst_n | input | asynchronous assert, synchronous release |
| start | input | starts one calibration |
| div | input | from the macro |
| band[3:0], en, clamp | output | to the macro |
| hold | output | asks the PLL to keep its charge pump off while clamp is high |
| done | output | calibration finished, vtune handed to the PLL |

## Operation

- Start-up. After start the logic raises en, clamp and hold. The bias, the tail and the varactor
  gates settle within the 2 us wait, because clamp bypasses their filters, and vtune sits at vdd/2.
- Calibration. The band is set by successive approximation from the MSB. Each trial counts div over
  80 cycles of clk_ref (3.2 us), where 500 counts is 2.5 GHz and one count is 5 MHz, and a count above
  500 keeps the bit. The neighbour code on the other side of 2.5 GHz is then counted and the closer of
  the two is kept. A calibration takes 15 to 22 us.
- Hold and release. clamp and hold fall and done rises. en stays high, and vtune belongs to the PLL,
  whose loop then settles within the window of 0.35 to 0.85 V that the calibration leaves.

A reset during calibration returns every output of the logic to idle (en, clamp, hold and done low,
band 0).

## Specification

| corner | devices | vdd and vddd | temperature | resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |

| row | limit | worst | margin | where | source |
|---|---|---|---|---|---|
| function_typical | 15.99 to 16.01 | 16 | 0.0095 | tt | extracted core |
| function | at least 0 MHz | 144.4 | 144 | ff_cold | extracted core |
| startup | at least 2 | 2.381 | 0.381 | ss_hot | extracted core |
| startup_mismatch | at least 2 | 2.969 | 0.969 | tt sample 7 | extracted core |
| amplitude | at least 0.6 V | 0.8631 | 0.263 | ss_hot | extracted core |
| amplitude_mismatch | at least 0.6 V | 1.007 | 0.407 | tt sample 6 | extracted core |
| kvco_min | at least 70 MHz/V | 65.38 | -4.62 | ff_cold | extracted core |
| kvco_max | at most 150 MHz/V | 148.2 | 1.8 | ss_cold | extracted core |
| vtune_at_target | 0.3 to 0.9 V | 0.5063 | 0.206 | ss_cold | extracted core |
| phase_noise | at most -108 dBc/Hz | -109.3 | 1.33 | ff_cold | extracted core |
| power | at most 8.5 mW | 7.341 | 1.16 | tt | extracted core |
| calibration_yield | at least 99 % | 99.8 | 0.8 | ff_cold | model |
| agreement | at most 0.4 % | 0.3399 | 0.0601 | ss_cold | model against extracted core |
| logic_bench | at most 0 | 0 | 0 | tt | RTL in Icarus and d_cosim |
| logic_slack | at least 0 ns | 0.1052 | 0.105 | tt | routed logic (ORFS) |
| logic_route | at most 0 | 0 | 0 | tt | routed logic (ORFS) |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -109.3 | -4.67 | ff_cold | extracted core |
| pushing (stretch) | at most 30 MHz/V | 270.7 | -241 | ss_cold | extracted core |
| coverage_top | at least 2.61e+09 Hz | 2.628e+09 | 1.8e+07 | ff_cold | extracted core |
| coverage_bottom | at most 2.39e+09 Hz | 2.309e+09 | 8.06e+07 | ff_cold | extracted core |
| coverage_bottom_hot_low | at most 2.39e+09 Hz | 2.379e+09 | 1.11e+07 | ff_cold temp=85 vdd=1.08 | extracted core |
| clamp_error | at most 10 mV | 3.672 | 6.33 | ss_cold | extracted core |
| settle_tail | at most 1 % | 0.0009171 | 0.999 | tt | extracted core |
| settle_vvar | at most 10 mV | 0 | 10 | tt | extracted core |
| settle_gate | at most 10 mV | 0 | 10 | tt | extracted core |
| swing_law | at most 5 % | 1.64 | 3.36 | ss_hot | model against extracted core |
| idle_current | at most 5 uA | 0.5426 | 4.46 | ss_hot | extracted core |
| idle_divider | at most 0 | 0 | 0 | tt | extracted core |
| output_swing | at least 0.3 V | 0.382 | 0.082 | ss_hot | extracted core |
| output_cm_low | at least 0.75 V | 0.8397 | 0.0897 | ss_hot | extracted core |
| output_cm_high | at most 1.15 V | 1.067 | 0.0833 | ff_cold | extracted core |
| output_duty_low | at least 47 % | 49.96 | 2.96 | ss_hot | extracted core |
| output_duty_high | at most 53 % | 50.06 | 2.94 | ff_cold | extracted core |

Each row holds its worst over the four corners above, or over 10 fixed-seed mismatch samples at tt where the row says so. The margin is the distance to the nearer limit in the row's unit. calibration_yield is the share of 500 fixed-seed draws of k (Gaussian, 3.3% sigma) whose calibrated code holds 2.5 GHz within vtune 0.35 to 0.85 V. The logic rows sit at one corner, since the flow times its own slow and fast corners.

The source column says what each figure was computed on. "Extracted core" means the drawn pair, tuning
network and bank through their extracted view, with the bias, buffer, divider, clamp and coil from their
schematics, since those are not drawn. The phase noise is an estimate (below).

## Tuning

![tuning curves](datasheet/tuning.png)

The curves are the tuning bench's transistor runs at the code that the model's calibration picks with
k = 1 at each corner, on the whole macro at vtune 0.3 to 0.9 V.

| corner | code | vtune at 2.5 GHz | Kvco over 0.4 to 0.8 V | model at 0.35 and 0.85 V |
|---|---|---|---|---|
| tt | 6 | 0.534 V | 70.2 to 133.5 MHz/V | 2.4635 and 2.5319 GHz |
| ss_hot | 7 | 0.516 V | 71.9 to 132.3 MHz/V | 2.4754 and 2.5378 GHz |
| ss_cold | 6 | 0.506 V | 77.0 to 148.2 MHz/V | 2.4708 and 2.5439 GHz |
| ff_cold | 5 | 0.518 V | 65.4 to 124.8 MHz/V | 2.4576 and 2.5250 GHz |

Kvco falls with vtune at every corner, because the varactors work on the depletion flank of their C-V
curve, and its lowest value at ff_cold misses the 70 MHz/V of kvco_min (tuning note).

## Phase noise

![phase noise estimate](datasheet/phase_noise.png)

ngspice has no periodic noise analysis, so the phase noise is an estimate. The white part is Leeson's
form, with the amplitude, frequency and loaded Q from transistor runs at the worst code and the noise
factor F = 1 + S_active/S_tank from .noise of the pair and tail at their operating point. The slow
part adds each low-frequency source (the pair's and tail's flicker, vbp and the varactor gates with
vvar), its density from .noise weighted by the frequency slope that a transient with a small offset on
that source shows. The plot extends the printed 1 MHz terms, the white part at 20 dB a decade and the
slow part at 30 dB a decade.

At 1 MHz the worst corner is ff_cold, -109.3 dBc/Hz against -108. There the white part reads
-116.9 dBc/Hz (loaded Q 4.46, differential peak 1.14 V, F 7.8), and the slow sources add -111.8 dBc/Hz
from the pair and tail, -116.3 from the PMOS gates and -122.1 from the varactor gates, so the
phase noise's 1/f^3 corner sits at 4.7 MHz. The device's own flicker corner, 23 MHz, taken as Leeson's
corner would give -103.1 dBc/Hz, which the bench prints as a bound.

## Power

Total power at tt is 7.34 mW against 8.5 mW, read from a transient of the whole macro at code 15
and vtune 0 V (the higher of the whole bench's two cases). It splits by supply and block as follows.

| part | supply | power at tt |
|---|---|---|
| core tail, 3.95 mA (startup bench) | vdd | 4.74 mW |
| bias, buffer, clamp and the buffer's dummy load | vdd | 1.80 mW |
| divider and bank drivers | vddd | 0.71 mW |
| reference current into iref | iref | 0.09 mW |

The vdd part other than the tail is the whole bench's vdd power less the tail, since the bias, buffer and
clamp share one supply in the macro.

## Drawn core

![drawn core](core.png)

| cell | area | wiring capacitance (Magic) |
|---|---|---|
| pair | 9841 um2 | 356 fF |
| tuning | 11086 um2 | 405 fF |
| bank | 4364 um2 | 386 fF |

The areas are signoff's figures for the three drawn cells, which pass the kit's DRC deck and LVS in
signoff/core.toml. The pair halves are interdigitated in common centroid with end dummies, the two
sides of the tuning network mirror each other about the tank axis, and each bit of the bank has its
units in mirror pairs about the centre of its column. The coil, bias, buffer, divider and clamp are
not drawn.

## Model

`model/puttank_model.sv` is a real-number model of the macro for system simulation. For a band code,
vtune, vdd and a tank-capacitance factor k it gives div; its frequency follows
omega^2 = 1/(L k C) - (R/L)^2 with C per side built from the fixed, bank, tuning, pair and buffer
capacitances of the corner, the last three at the code's swing, and the capacitance that the tank's
third harmonic adds at that code. While clamp is high the tank sees vdd/2. Its parameters are a text
file given by the plusarg `+model=FILE`, written for one corner from block runs by `puttank/model.py`
(the agreement, calibration and tuning benches each write `model.txt` in their run folder). The model
note describes the law and its parameters.

| corner | largest error against the transistors, 16 codes at vtune 0.6 V | swing law error, codes 0, 7 and 15 | calibration yield |
|---|---|---|---|
| tt | 0.281% | 0.80% | 100% |
| ss_hot | 0.285% | 1.64% | 100% |
| ss_cold | 0.340% | 1.43% | 100% |
| ff_cold | 0.336% | 0.92% | 99.8% |

The transistor runs are the core, coil, bias, buffer and clamp at each code, started from a settled
bias; the model was not fitted to them. The swing law and the third-harmonic term are taken at vtune
0.6 V and k = 1, so the model is least exact far from the calibrated window.

## Risks

- Device card. The tank's rows use the kit's RF card (rfmode=1) for the pair and the varactors, which
  adds gate, well and junction resistance. On the default card (rfmode=0), the same extracted
  cells gave a start-up factor of 2.814 at ss_hot against 2.382, amplitude 0.894 V at ss_hot against
  0.863 V, and coverage within 5 MHz of the RF card's (2.629 against 2.628 GHz for coverage_top at
  ff_cold), from `signoff sim signoff/puttank.toml startup --corner ss_hot` and `amplitude` at ss_hot and
  ff_cold on a scratch copy with rfmode=1 removed from the schematics and the view. The RF card is the
  pessimistic one for start-up and swing, and the rows are judged on it.
- Supply pushing. The stretch row pushing reads 126 (ff_cold) to 271 MHz/V (ss_cold) against 30 MHz/V. A PLL must hold vdd clean in its
  loop bandwidth, or carry it in its noise budget.
- Kvco. kvco_min is missed at ff_cold (65.4 MHz/V); Kvco spans 65.4 to 148.2 MHz/V over the window and
  the corners, 2.3 to 1, which the loop's gain margin must carry.
- Third harmonic. The tank voltage carries a third harmonic of about 10%, which lowers the frequency by
  about 8% of C against a sinusoidal reading. The model takes it from block runs; a change of the pair
  or the coil's Q moves it.

## Not done

- kvco_min misses 70 MHz/V at ff_cold after three recorded attempts on this varactor structure (tuning
  note). It stays on the pending list with its best figure.
- The stretch rows phase_noise_stretch (-109.3 dBc/Hz against -114) and pushing are missed.
- The coil, bias, buffer, divider and clamp are not drawn, so their rows are on their schematics, and
  the run from the tank to the buffer input has no wire-load estimate.
- The specification's two rule scripts of the project's own (LU.b and the wide-line spacing) are not
  written, because signoff's DRC runs the kit's deck, which holds those rules.
- Several transients exceed their CPU budgets: the amplitude deck of two macros, the whole-macro run of
  code 0 at ff_cold, and the agreement bench's core-and-buffer runs under the load of CI (the largest
  of each corner 35 to 52 s against 30 s; 23 to 25 s at tt run alone). Codes 0 to 2 at ff_cold lose
  the step at reltol 1e-3 and run again at the sign-off options.
- The phase-noise estimate leaves out the noise of the b3 section's gate resistors.
- The tuning curves above are at each corner's calibrated code only; `make curves` draws every code at
  tt alone.
