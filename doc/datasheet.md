# puttank datasheet

puttank is a 2.5 GHz LC VCO hard macro for the transmit PLL of a 5 Gb/s half-rate serial link on IHP
SG13G2, on sg13_lv devices only, from 1.2 V (1.08 to 1.32 V, 0 to 85 C). A complementary
cross-coupled pair drives a tank of an off-core coil (2 nH and 6.28 Ohm per side), a 4-bit switched
MIM bank and a tuning network of accumulation-mode MOS varactors behind MIM coupling capacitors. A CML
buffer drives the serializer clock, and a divide-by-16 feeds the calibration logic, which picks the band
code at start-up, trims the varactor gate bias from the slope that it counts, and then hands vtune to the
PLL.

Every figure below comes from the CI run of commit 0458669 on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME, `SIGNOFF PASS core` and `SIGNOFF PASS puttank`, with the two stretch rows missed), unless its line names another run. The tables of rows and the plots were made from that run's `build/signoff` by `tools/datasheet.py` (`make datasheet`).

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd | supply | 1.2 V | core, bias, buffer, clamp |
| vddd | supply | 1.2 V | divider, bank drivers, clamp control |
| vss | ground | 0 V | one substrate tie net |
| iref | input | 100 uA | reference current; the pin sits 0.25 V above the reference diode's Vgs |
| vtune | input | 0 to 1.2 V | from the loop filter; released by the PLL while hold is high |
| en | input | vddd logic | enables bias and divider; with en low, vdd and vddd draw only leakage, iref still sinks the reference current, and div is static |
| clamp | input | vddd logic | holds vtune at a tap of the clamp's ladder and bypasses the bias filters and all but 69 kOhm of each varactor gate resistor |
| level | input | vddd logic | clamp tap: vdd/2 when low, 0.3 vdd when high |
| b0 to b3 | input | vddd logic | band code, b3 the MSB; frequency falls as the code rises |
| t0 to t3 | input | vddd logic | trim of vvar, t3 the MSB; about 12.7 mV and 3% of the slope count a step, code 8 the middle |
| outp, outn | output | CML | into 50 fF each and the serializer's clock input |
| div | output | vddd CMOS | output frequency over 16, into 20 fF |

The calibration logic (`rtl/puttank_cal.sv`) sits beside the macro in the digital domain:

| port | direction | notes |
|---|---|---|
| clk_ref | input | 25 MHz reference |
| rst_n | input | asynchronous assert, synchronous release |
| start | input | starts one calibration |
| div | input | from the macro |
| band[3:0], trim[3:0], en, clamp, level | output | to the macro |
| hold | output | asks the PLL to keep its charge pump off while clamp is high |
| done | output | calibration finished, vtune handed to the PLL |

## Operation

- Start-up. After start the logic raises en, clamp and hold. The bias, the tail and the varactor
  gates settle within the 2 us wait, because clamp bypasses the bias filters and all but 69 kOhm of
  each gate resistor, and vtune sits at vdd/2.
- Calibration. The band is set by successive approximation from the MSB. Each trial counts div over
  80 cycles of clk_ref (3.2 us), where 500 counts is 2.5 GHz and one count is 5 MHz, and a count above
  500 keeps the bit. The neighbour code on the other side of 2.5 GHz is then counted and the closer of
  the two is kept. All of this runs at the middle trim, 8.
- Slope and trim. At the found code, div is counted over 5120 cycles (204.8 us) with vtune at 0.3 vdd
  (level high) and again at 0.5 vdd. The difference D of the two counts sets a trim correction from
  -8 to +7 against fixed thresholds 3% apart around 410 counts. The found code and both neighbours
  are counted again at the new trim and the closest to 500 is kept, and a second slope count at that
  code sets the trim again. A calibration takes about 21,300 to 21,700 cycles (0.86 ms). With clamp
  high the varactor gates sit at the same mean as with clamp low, so the counted D is the slope that
  the loop runs on (row count_state).
- Hold and release. clamp and hold fall and done rises. en stays high, and vtune belongs to the PLL,
  whose loop then settles within the window of 0.35 to 0.85 V that the calibration leaves.

A reset during calibration returns every output of the logic to idle (en, clamp, level, hold and done
low, band 0, trim 8).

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
| function | at least 0 MHz | 138 | 138 | ff_cold | extracted core |
| startup | at least 2 | 2.274 | 0.274 | ss_hot | extracted core |
| startup_mismatch | at least 2 | 2.88 | 0.88 | tt sample 9 | extracted core |
| amplitude | at least 0.6 V | 0.8524 | 0.252 | ss_hot | extracted core |
| amplitude_mismatch | at least 0.6 V | 1.001 | 0.401 | tt sample 2 | extracted core |
| kvco_min | at least 70 MHz/V | 71.57 | 1.57 | ss_cold | extracted core |
| kvco_max | at most 150 MHz/V | 146 | 3.96 | ff_cold | extracted core |
| vtune_at_target | 0.3 to 0.9 V | 0.6423 | 0.258 | ss_hot | extracted core |
| phase_noise | at most -108 dBc/Hz | -108.1 | 0.136 | ff_cold | extracted core |
| power | at most 8.5 mW | 7.339 | 1.16 | tt | extracted core |
| calibration_yield | at least 99 % | 99.8 | 0.8 | ff_cold | model |
| agreement | at most 0.4 % | 0.1118 | 0.288 | ss_cold | model against extracted core |
| logic_bench | at most 0 | 0 | 0 | tt | RTL in Icarus and d_cosim |
| logic_slack | at least 0 ns | 0.1016 | 0.102 | tt | routed logic (ORFS) |
| logic_route | at most 0 | 0 | 0 | tt | routed logic (ORFS) |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -108.1 | -5.86 | ff_cold | extracted core |
| pushing (stretch) | at most 30 MHz/V | 282.6 | -253 | ss_cold | extracted core |
| coverage_top | at least 2.61e+09 Hz | 2.621e+09 | 1.05e+07 | ff_cold | extracted core |
| coverage_bottom | at most 2.39e+09 Hz | 2.305e+09 | 8.49e+07 | ff_cold | extracted core |
| coverage_bottom_hot_low | at most 2.39e+09 Hz | 2.376e+09 | 1.42e+07 | ff_cold temp=85 vdd=1.08 | extracted core |
| clamp_error | at most 10 mV | 2.357 | 7.64 | ss_cold | extracted core |
| settle_tail | at most 1 % | 0.04013 | 0.96 | ss_cold | extracted core |
| settle_vvar | at most 10 mV | 0.461 | 9.54 | ss_cold | extracted core |
| settle_gate | at most 10 mV | 2.657 | 7.34 | ss_cold | extracted core |
| slope_error | -1 to 1 % | 0.9197 | 0.0803 | ss_hot | model against extracted core |
| count_state | -1 to 1 % | 0.4726 | 0.527 | ff_cold | extracted core |
| trim_error | -0.4 to 0.4 % | 0.0767 | 0.323 | tt | model against extracted core |
| swing_law | at most 5 % | 0.34 | 4.66 | ff_cold | model against extracted core |
| idle_current | at most 5 uA | 0.5537 | 4.45 | ss_hot | extracted core |
| idle_divider | at most 0 | 0 | 0 | tt | extracted core |
| output_swing | at least 0.3 V | 0.3828 | 0.0828 | ss_hot | extracted core |
| output_cm_low | at least 0.75 V | 0.8398 | 0.0898 | ss_hot | extracted core |
| output_cm_high | at most 1.15 V | 1.067 | 0.0833 | ff_cold | extracted core |
| output_duty_low | at least 47 % | 49.97 | 2.97 | ss_hot | extracted core |
| output_duty_high | at most 53 % | 50.06 | 2.94 | ff_cold | extracted core |

Each row holds its worst over the four corners above, or over 10 fixed-seed mismatch samples at tt where the row says so. The margin is the distance to the nearer limit in the row's unit. calibration_yield is the share of 500 fixed-seed draws of k (Gaussian, 3.3% sigma) whose calibrated code holds 2.5 GHz within vtune 0.35 to 0.85 V. The logic rows sit at one corner, since the flow times its own slow and fast corners.

kvco_min and kvco_max are the least and the greatest slope of the four 0.1 V steps of vtune from 0.4 to
0.8 V. The slope at a single point runs further out near both ends of the window, above the steepest
step near 0.4 V and below the flattest near 0.8 V.

The source column says what each figure was computed on. "Extracted core" means the drawn pair, tuning
network and bank through their extracted view, with the bias, buffer, divider, clamp and coil from their
schematics, since those are not drawn. The phase noise is an estimate (below).

## Tuning

![tuning curves](datasheet/tuning.png)

The curves are the tuning bench's transistor runs at the code and trim that the model's calibration
picks with k = 1 at each corner, on the whole macro at vtune 0.3 to 0.9 V.

| corner | code | trim | vtune at 2.5 GHz | slopes of the 0.1 V steps from 0.4 to 0.8 V | count difference between the clamp taps |
|---|---|---|---|---|---|
| tt | 6 | 5 | 0.624 V | 72.1 to 143.2 MHz/V | 410 |
| ss_hot | 7 | 5 | 0.642 V | 72.8 to 139.5 MHz/V | 404 |
| ss_cold | 6 | 1 | 0.580 V | 71.6 to 138.9 MHz/V | 405 |
| ff_cold | 5 | 8 | 0.605 V | 72.7 to 146.0 MHz/V | 412 |

Kvco falls with vtune at every corner, because the varactors work on the depletion flank of their C-V
curve. The calibration trims the varactor gate bias so that the count difference between the clamp
taps lands on 410 counts, where both Kvco rows hold on the transistors (tuning note). A trim step
moves vvar by about 12.7 mV and the count difference by about 3%. At the model's pick the transistors'
counts land at 404 to 412, and both rows hold at every corner, kvco_min by 2.2% at ss_cold and kvco_max
by 2.7% at ff_cold. The logic counts with clamp high, and the count it reads there differs from the
settled loop state by -0.23 to +0.47% over the four corners (row count_state).

## Phase noise

![phase noise estimate](datasheet/phase_noise.png)

ngspice has no periodic noise analysis, so the phase noise is an estimate. The white part is Leeson's
form, with the amplitude, frequency and loaded Q from transistor runs at the worst code and the noise
factor F = 1 + S_active/S_tank from .noise of the pair and tail at their operating point. The slow
part adds each low-frequency source (the pair's and tail's flicker, vbp and the varactor gates with
vvar), its density from .noise weighted by the frequency slope that a transient with a small offset on
that source shows. The plot extends the printed 1 MHz terms, the white part at 20 dB a decade and the
slow part at 30 dB a decade.

At 1 MHz the worst corner is ff_cold, -108.14 dBc/Hz against -108, at code 5 and trim 8. There the
white part reads -115.8 dBc/Hz (loaded Q 4.71, differential peak 1.17 V, F 8.7), and the slow sources
add -110.2 dBc/Hz from the pair and tail, -116.7 from the PMOS gates and -119.6 from the varactor gates
with their bias and trim ladder, so the phase noise's 1/f^3 corner sits at 4.8 MHz. The device's own
flicker corner, 23 MHz, taken as Leeson's corner would give -101.9 dBc/Hz, which the bench prints as a
bound. The other corners read -110.63 (tt), -112.25 (ss_hot) and -112.32 dBc/Hz (ss_cold). The tail
gate filter (40 pF) and the vbp filter (400 kOhm) were grown for this row (phase noise note, attempt 10).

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
| tuning | 9673 um2 | |
| bank | 4364 um2 | 386 fF |

The areas are signoff's figures for the three drawn cells, which pass the kit's DRC deck and LVS in
signoff/core.toml. The pair halves are interdigitated in common centroid with end dummies, the two
sides of the tuning network mirror each other about the tank axis, and each bit of the bank has its
units in mirror pairs about the centre of its column. The coil, bias, buffer, divider and clamp are
not drawn.

## Model

`model/puttank_model.sv` is a real-number model of the macro for system simulation. For a band code,
vtune, vdd, a trim code and a tank-capacitance factor k it gives div; its frequency follows
omega^2 = 1/(L k C) - (R/L)^2 with C per side built from the fixed, bank, tuning, pair and buffer
capacitances of the corner, the last three at the code's swing, and the capacitance that the tank's
third and fifth harmonics and its common mode add at that code. A trim state shifts the tuning table's vtune axis by the bias block's
own step. While clamp is high the tank sees the clamp's tap, 0.5 vdd or 0.3 vdd. Its parameters are a
text file given by the plusarg `+model=FILE`, written for one corner from block runs by
`puttank/model.py` (every bench that uses the model writes `model.txt` in its run folder). The model
note describes the law and its parameters.

| corner | largest error against the transistors, 16 codes at vtune 0.6 V | swing law error, codes 0, 7 and 15 | model's difference between the clamp taps against the transistors | calibration yield |
|---|---|---|---|---|
| tt | 0.097% | 0.14% | +0.64% | 100% |
| ss_hot | 0.108% | 0.26% | +0.92% | 100% |
| ss_cold | 0.112% | 0.17% | +0.17% | 100% |
| ff_cold | 0.096% | 0.34% | -0.21% | 99.8% |

The transistor runs are the core, coil, bias, buffer and clamp at each code, started from a settled
bias; the model was not fitted to them. The model's block runs hold clamp low, as the loop does, and
row count_state holds the state that the logic counts in to the same one (model note).

## Risks

- Device card. The tank's rows use the kit's RF card (rfmode=1) for the pair and the varactors, which
  adds gate, well and junction resistance. On the default card (rfmode=0), the same extracted
  cells gave a start-up factor of 2.814 at ss_hot against 2.382, amplitude 0.894 V at ss_hot against
  0.863 V, and coverage within 5 MHz of the RF card's (2.629 against 2.628 GHz for coverage_top at
  ff_cold), from `signoff sim signoff/puttank.toml startup --corner ss_hot` and `amplitude` at ss_hot and
  ff_cold on a scratch copy with rfmode=1 removed from the schematics and the view. The RF card is the
  pessimistic one for start-up and swing, and the rows are judged on it.
- Supply pushing. The stretch row pushing reads 135 (ff_cold) to 283 MHz/V (ss_cold) against 30 MHz/V,
  and the trim ladder adds to it, most at ss_cold, where its mirror has 59 mV of headroom. A PLL must hold vdd clean in its loop bandwidth, or
  carry it in its noise budget.
- Kvco. The slopes of the 0.1 V steps from 0.4 to 0.8 V span 71.6 to 146.0 MHz/V over the four
  corners at the model's pick, and the slope at a single point runs further out near both ends of the
  window. The loop's gain margin must carry both. kvco_min keeps 2.2% at ss_cold and kvco_max 2.7% at
  ff_cold. In silicon the logic counts the real VCO.
- Trim range. The four corners take trims 1 to 8, and the four crossings trims 2 to 12 of the 0 to 15
  range (crossings note).
- Harmonics. The tank voltage carries a third harmonic of about 10%, which lowers the frequency by
  about 8% of C against a sinusoidal reading. The model takes it from block runs; a change of the pair
  or the coil's Q moves it.

## Not done

- At the crossings, which are not sign-off corners, the model's difference between the taps reads
  +0.15 to +1.81% off and count_state +1.05% at ff with wcs passives, although both Kvco rows hold
  there (crossings note, pending row crossings_counts).
- The stretch rows phase_noise_stretch and pushing are missed.
- The coil, bias, buffer, divider and clamp are not drawn, so their rows are on their schematics.
- The specification's two rule scripts of the project's own (LU.b and the wide-line spacing) are not
  written, because signoff's DRC runs the kit's deck, which holds those rules. The deck's wide-line
  checks measure with shielding and do not report a space beside a wide part whose edge is the line's
  own; the same rules run without shielding at commit 46209e8 report nothing on the drawn core.
- The tuning curves above are at each corner's calibrated code and trim only; `make curves` draws every
  code at tt alone, at the middle trim.
