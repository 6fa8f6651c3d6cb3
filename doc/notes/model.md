# Real-number model

The model (`model/`) gives the divided clock of the macro for a band code, vtune, vdd and a
tank-capacitance factor k. `puttank_tank.sv` holds the tank law, `puttank_divider.sv` turns the tank
frequency into div, and `puttank_model.sv` adds the clamp, which holds the tank's vtune at vdd/2 while
clamp is high. Its parameters are written for one corner by `puttank/model.py` from block runs of that
corner, on the same cells and device cards as the rows (the drawn pair, tuning network and bank through
their extracted view). No bench keeps them: the agreement, calibration and tuning benches each run the
block decks again.

## Law

The frequency is the one of a parallel C on the coil's series L and R,

    omega^2 = 1 / (L k C) - (R / L)^2

with C per side the sum of
- the fixed capacitance, the core's wire estimates on the tank rails and the run to the buffer (AC run),
- each band unit on or off (AC runs of the bank at codes 0, 1, 2, 4 and 8; the off units share code 0's
  capacitance, and each bit's on unit is the step from code 0 over its unit count),
- the tuning network at vtune less the trim's shift and the code's swing,
- the pair and the buffer input at the code's swing,
- the capacitance that the tank's third harmonic adds at the code (below).

The tuning network, the pair and the buffer input are large-signal values. Each is driven by a
differential sinusoid at 2.5 GHz at four swings (0.7, 0.95, 1.2 and 1.45 V peak), and C is the
fundamental of the current over the voltage. The tuning network is tabulated over vtune (see Trim and
clamp levels below), and its gates start from the settled bias, as in the oscillator benches. The pair's drive floats, with 1.3 pF on each side to hold
the common mode as the rest of the tank does, so the pair sets its own common mode.

The swing law gives each code its swing at both clamp taps and k = 1: the swing at which the pair's
negative conductance cancels the coil's loss at the law's frequency and the other blocks' losses. It
uses only the block runs.

## Third harmonic

With the large-signal capacitances alone, the model read 2.7% (code 15) to 4.4% (code 0) above the
core-and-buffer transients at tt. The tank voltage of those transients carries a third harmonic of
9 to 11% of the fundamental (0.117 V against 1.105 V at code 0). Driving the whole core with the
transient's own first, third and fifth harmonics at its frequency gave 1.733 pF per side at the
fundamental, against 1.595 pF for the sinusoid alone and 1.741 pF that the coil needs at that
frequency. So the harmonic mixes back into the fundamental current of the nonlinear blocks, mostly the
pair, and adds about 8% to C.

The model bench finds that harmonic from the blocks. At codes 0, 5, 10 and 15 it starts from the
blocks' third-harmonic current under the sinusoid, drives the tank's admittance at 3 f (coil, linear
parts and the blocks' own capacitance) to find the tank's third harmonic, drives the pair, the tuning
network and the buffer with the fundamental and that harmonic, and corrects the harmonic by a Newton
step on the current balance at 3 f. Two such steps are run. The change of the blocks' fundamental
capacitance is the harmonic term of the code, interpolated between the four codes. At tt the
harmonic settled at 0.118 V and 121 degrees at code 0, against 0.117 V and 119 degrees in the
transient.

Every input of the model comes from driven or small-signal runs of the blocks. The agreement bench's
transients only judge it, and no parameter was fitted to them.

## Agreement

The agreement bench runs the core, coil, bias, buffer and clamp at each of the 16 codes at vtune 0.6 V
(`benches/core_rig.spice`, the divider's input stage standing in for the divider), each from a settled
bias, and compares the model's frequency with each.

| corner | largest error | at code | swing law error (codes 0, 7, 15) | calibration yield |
|---|---|---|---|---|
| tt | 0.281% | 0 | 0.80% | 100% |
| ss_hot | 0.285% | 7 | 1.64% | 100% |
| ss_cold | 0.340% | 7 | 1.43% | 100% |
| ff_cold | 0.336% | 0 | 0.92% | 99.8% (one draw at k = 1.102, 3.1 sigma heavy, tops out at 2.496 GHz) |

The table is from the CI run of commit 945b753 on 2026-12-25. The model's frequency is below the
transistors' at ff_cold at every code (-0.21 to -0.34%), and above them at ss_hot and ss_cold, most at
codes 5 to 8 (up to +0.34% at code 7 at ss_cold). Those codes lie between the harmonic runs at codes 5
and 10, across the b3 boundary, where the harmonic term is interpolated. The ss_cold margin to 0.4% is
0.06%; harmonic runs at codes 7 and 8 would be the next step if it shrinks.

Before that run, the same bench alone (`signoff sim signoff/puttank.toml agreement --corner C --samples 0
-j 1`) gave 0.284% at tt with 2 ps steps and 4 ns records for the block decks, and 0.285% at ss_hot,
0.340% at ss_cold and 0.336% at ff_cold with the present 4 ps steps and 3.6 ns records. At tt the two settings gave frequencies within 0.02%, and the second
halves the CPU time of the block decks (about 190 s a corner on one thread for both decks).

Development steps on the agreement row at tt:
1. Small-signal capacitances (AC of the same blocks): 2.820 GHz at code 0 against 2.650 GHz in the
   transient (6.4%).
2. Large-signal capacitances from sinusoidal drives: 2.767 GHz at code 0 (4.4%) and 2.391 GHz at
   code 15 (2.7%).
3. The third harmonic, two Newton steps at four codes: largest error 0.29% (code 0).

## Trim and clamp levels

The tuning cell has lost its b3 section, so the tuning network is one table over swing and vtune.
The block decks run the bias block at the middle trim (8), and a trim state is a shift of the
table's vtune axis: the tank reads the tuning table, the swing law and the harmonic term at
vtune - shift[trim]. The shifts come from one DC deck of the bias block at the 16 trim codes, and
the clamp's two levels (about 0.30 and 0.50 of vdd) from a DC run of the clamp at both levels, both
of the corner. The vtune grid is 0.05 V or finer from 0.3 vdd less the largest shift to 0.9 V plus
the largest negative shift, and holds the corner's two tap voltages as points. The swing law and
the harmonic term are given at both taps (records level_grid_v, swing_v and harmonic_f) and
interpolated in vtune between them.

The harmonic runs sit at codes 0 and 15, with three Newton steps each at both taps, since there is
no section boundary between them now. The pair's decks run free from the operating point, and the
tuning and buffer decks start from a settled varactor bias, with shorter records than before
(0.8 ns of lead-in and 2 ns measured for the tuning network).

The first version of these decks started each sinusoid at its peak. The mirrored start then left
the varactor gates up to 40 mV above their bias, which read the two-level difference 12 to 17% high
against the transistors (tuning note, attempt 7). The drive now starts at its mean, and the
difference reads 1.7 to 3.2% high (attempt 8). That is still outside the ±1% of row slope_error.
The same change moved the agreement at ff_cold from 0.29% to 0.66% at code 0 (0.11% at code 15),
while tt, ss_hot and ss_cold read 0.26%, 0.11% and 0.12%. Neither residue is traced yet, and both
rows are on the pending list.

| figure | before this change | now |
|---|---|---|
| block decks of one corner, CPU | 188 to 340 s | 148 s at ff_cold |
| agreement, worst of 16 codes | 0.281% tt, 0.285% ss_hot, 0.340% ss_cold, 0.336% ff_cold | 0.26% tt, 0.11% ss_hot, 0.12% ss_cold, 0.66% ff_cold |
| swing law | 0.80 to 1.64% | 0.27 to 0.60% |

The now column is from `signoff sim signoff/puttank.toml agreement --corner CORNER --samples 0 -j 1`
(and the tuning bench's cpu_s_blocks for the CPU time) on the drawn cells without the b3 section.

## Limits of the model

- The swing law and the harmonic term are taken at the two clamp taps and k = 1, and held for other k.
- The tuning network and the buffer are driven with their sides in antiphase about a fixed mean, so the
  tank's common-mode ripple at 2 f is left out for them.
- The block decks run at 2.5 GHz; the harmonic decks at each code's own frequency.
- At ff_cold the core-and-buffer transients of codes 0 to 2 lose the step at reltol 1e-3 and run again at
  the sign-off options, as the whole macro did (transient bench note), so they take 40 to 50 s.
