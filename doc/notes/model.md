# Real-number model

The model (`model/`) gives the divided clock of the macro for a band code, a trim code, vtune, vdd and a
tank-capacitance factor k. `puttank_tank.sv` holds the tank law, `puttank_divider.sv` turns the tank
frequency into div, and `puttank_model.sv` adds the clamp, which holds the tank's vtune at one of its two
taps while clamp is high. Its parameters are written for one corner by `puttank/model.py` from block runs
of that corner at the middle trim (8), on the same cells and device cards as the rows (the drawn pair,
tuning network and bank through their extracted view). No bench keeps them: the agreement, calibration,
tuning, phase noise and pushing benches each run the block decks again.

## Law

The frequency is the one of a parallel C on the coil's series L and R,

    omega^2 = 1 / (L k C) - (R / L)^2

with C per side the sum of
- the fixed capacitance, the wire estimates on the tank rails in the core and on the runs to the buffer
  input in the macro (AC run),
- each band unit on or off (AC runs of the bank at codes 0, 1, 2, 4 and 8; the off units share code 0's
  capacitance, and each bit's on unit is the step from code 0 over its unit count),
- the tuning network at the effective vtune and the code's swing,
- the pair and the buffer input at the code's swing,
- the capacitance that the tank's third and fifth harmonics and its common mode at 2 f and 4 f add at the
  code and effective vtune (below).

A trim code moves vvar, and the varactor sees vvar - vtune, so a trim state is a shift of the vtune
axis. The tank evaluates the tuning table, the swing law and the harmonic term at the effective vtune,
vtune - shift(trim), where shift is vvar at that trim less vvar at trim 8.

## Parameter file

One text record a line, for one corner:

| record | values | from |
|---|---|---|
| coil_l_h, coil_r_ohm | L and R per side | AC run of the coil at 2.5 GHz |
| fixed_f | C per side | AC run of the wire loads |
| unit_f | bit, C on, C off of one unit | AC runs of the bank |
| swing_grid_v | N, swings | the driven runs' grid |
| vtune_grid_v | N, vtunes | both clamp taps, every effective vtune that the rows reach, and the midpoints |
| level_grid_v | N, vtunes | both clamp taps moved by the shift of each trim (32 points) |
| tap_ratio | low, high | DC run of the clamp at level high and level low |
| trim_shift_v | trim, volts | DC run of the bias block at each of the 16 trim codes |
| swing_v | code, swing at each level point | swing law |
| harmonic_f | code, C at each level point | harmonic balance |
| pair_f, buffer_f | C at each swing | driven runs |
| tuning_f | swing index, C at each vtune | driven runs |

The level points are every trim's effective taps, so the model reads swing and harmonic there without
interpolating. Elsewhere both are interpolated linearly in vtune and hold their end values outside the
grid. The harmonic runs are made at the two taps only. At every other level point the harmonic term
(capacitance and conductance) is the tap value scaled by the size of the blocks' current at 3 f under the
sinusoid there against its size at the tap, blended linearly between the two taps, and the swing law is
solved again with it (Harmonic term across the trims).

## Trim and clamp levels

One DC deck holds a bias block at each trim code and the clamp at both levels with vtune unloaded. The
trim step is even across the codes:

| corner | step (mV) | shift at trim 0 and 15 (mV) | taps (of vdd) | vtune points |
|---|---|---|---|---|
| tt | 9.34 | -74.7, +65.4 | 0.30122, 0.50054 | 17 |
| ss_cold | 8.50 | -68.0, +59.5 | 0.30108, 0.49997 | 18 |
| ff_cold | 9.11 | -72.9, +63.8 | 0.30157, 0.50141 | 19 |

The tuning network runs on a vtune grid that holds both taps, with equal steps of at most 50 mV between
them, and the same step carries on from 0.3 V (or the lower tap, if lower) less the largest shift up to
0.9 V less the smallest, about 0.2 to 1.0 V. The step matters for the slope between the taps. At
ss_hot, trims 5, 9 and 11, the linear interpolation read the table 0.14 to 0.18 fF high at the lower
tap and 0.07 to 0.09 fF high at the upper one against a cubic through the nearest four points, which
made 0.14 to 0.17% of the tap-to-tap difference. The table that the model reads therefore also holds
the midpoints, each from a cubic through the four nearest run points (33 to 39 points in all).

## Driven runs

The tuning network, the pair and the buffer input are large-signal values. Each is driven by a
differential sinusoid at 2.5 GHz at four swings (0.7, 0.95, 1.2 and 1.45 V peak), and C is the
fundamental of the current over the voltage, taken over exactly the whole periods at the end of the
record.

- The drive starts at its mean. Started at its peak, as it was before, the drive charged each
  coupling capacitor far from its mean, and after the mirrored start the varactor gates sat 37 to 40 mV
  above their bias at the lower tap and 19 to 24 mV above at the upper one. The tuning network then read
  12.7 fF too much at the lower tap and 3.6 fF at the upper one, and the tuning bench read the model's
  slope between the taps 16.4% high at tt. Started at the mean, the gates sit within 1 mV of their bias.
- The varactor gates start settled, as in the oscillator benches: an operating point, a first run at a
  step of 8 ps that shows how far the swing moves each gate's mean, and a measured run that starts it
  that far on the other side.
- The pair runs free from its operating point for 4.4 ns before the 2 ns window. Its PMOS gates settle
  through 1.25 kOhm with a time constant near 1.4 ns, too fast for the mirrored start, which left the
  pair's C 10.5 fF low at a 1.2 V swing (633.1 fF against 643.6 fF settled). After 4.4 ns it reads
  643.2 fF, and 643.7 fF after 8.4 ns. The pair's drive floats, with 1.3 pF on each side to hold the
  common mode as the rest of the tank does.

## Swing law

The swing law gives each code its swing at both taps and k = 1: the swing at which the pair's negative
conductance cancels the coil's loss at the law's frequency and the other blocks' losses. The harmonics
add gain to the pair (0.6 to 1.0 mS per side), so after each harmonic step the swing law is solved again
with their conductance added. Without that term the law's swing was 0.26 to 1.15% low (run 5 in the table
below).

## Harmonics

The tank voltage of the core-and-buffer transients carries a third harmonic of 8 to 13% of the
fundamental and a fifth of 1.2 to 2.8%. They mix back into the fundamental current of the nonlinear
blocks, mostly the pair's, and add 57 to 192 fF per side.

At codes 0 and 15 and at both taps, the model starts from the blocks' harmonic currents under the
sinusoid, drives the tank's admittance at 3 f and 5 f (coil, linear parts and the blocks' own
capacitance) to find the tank's harmonics, drives the pair, the tuning network and the buffer with the
fundamental and those harmonics at the code's own frequency, and corrects the harmonics by a Broyden
step on the current balance at 3 f and 5 f. Four runs are made. The Jacobian starts as the tank with the
blocks' own capacitance and learns the coupling between the harmonics from the steps taken, since the
pair's fifth-harmonic current comes mostly from the third harmonic. The change of the blocks'
fundamental capacitance and conductance in the last run is the harmonic term of the code and level,
interpolated between codes 0 and 15.

The tank's common mode carries 2 f and 4 f, 4 to 8 mV at tt and 23 to 33 mV at 2 f at the other
corners (the tuning bench's tap runs). Each varactor sees it in phase on both sides, and it mixes with
the fundamental through the C-V slope, which is steeper at the lower tap. Driven with a transient's own
waveform, the blocks read the tap-to-tap difference 0.94% high at tt without the common mode and 0.08%
high with it, and at ff_cold 1.11% low and 0.16% high (the macro at the tuning bench's taps, code 6,
trim 9 at tt and code 5, trim 11 at ff_cold). From the second run on, the tuning network and the buffer
take the common mode at 2 f and 4 f of the pair's run of the same code and tap before, on top of the
differential drive. The pair's run sets its own common mode against 1.3 pF a side, which leaves out
what the tuning network's own even-order current adds. At 2 f it comes within 2 mV and 6 degrees of
the transients' at ff_cold, but is 13 to 26% low and 12 to 18 degrees off at ss_hot and ss_cold, and
1 to 2.5 mV against 4 to 6 mV at tt (codes 0 and 15 in the model against codes 5 and 6 in the
transients). The pair's run can also take the current that the rest of the tank drew in its own runs,
which brought the common mode within 0.7 mV and 5 degrees of the transients' at every corner, but it
read the slope worse (attempt 1 under "Slope between the clamp taps").

At ff_cold, code 0, the upper tap, the last run's harmonics were 0.154 V at 123.3 degrees and 0.036 V at
-116.3 degrees against 0.156 V at 124.0 degrees and 0.034 V at -115.8 degrees in the transient at 0.6 V.

Driving the blocks with a transient's own harmonics shows what the decomposition can reach. At code 6,
trim 8, tt, with the transient's fundamental and third harmonic, the blocks gave 3.0 fF less than the
coil needs at the lower tap and 3.8 fF less at the upper one. With its fifth harmonic too, 1.3 and
1.7 fF less, so the tap-to-tap difference came within 0.4 fF (0.9%) of the transistors'. At codes 0, 8
and 15 at 0.6 V the blocks came within -1.5 to +4.9 fF at ff_cold and -1.9 to +4.4 fF at tt with the
fifth harmonic, and within -9.3 to +3.3 fF without it.

Every input of the model comes from driven or small-signal runs of the blocks. The agreement and tuning
benches' transients only judge it, and no parameter was fitted to them.

## Block runs

The decks of one corner, with their CPU time in the agreement run at tt below:

| deck | cases | timing | CPU (s) |
|---|---|---|---|
| levels | 16 bias blocks and 2 clamps, DC | | 2.8 |
| small | bank at 5 codes, coil, wires, AC | | 1.1 |
| tuning_s0 to tuning_s3 | the tuning network at every vtune point, one swing a deck | 4 ps, 0.8 ns lead-in, 2 ns window, first run at 8 ps | 9.4 to 10.0 each |
| pair_s0 to pair_s3 | the pair and the buffer at one swing | 4 ps, free for 4.4 ns, 2 ns window | 4.2 to 5.7 each |
| harmonic_N_tuning, four runs | the tuning network at codes 0 and 15, both taps | as tuning_s | 3.0 to 3.4 each |
| harmonic_N_cC_lL, four runs | the pair and the buffer at one code and tap | as pair_s | 5.0 to 5.9 each |
| all | | | 162.5 |

Each deck prints its CPU time (cpu_s_NAME) and the total (cpu_s_blocks). Pair runs of unlike frequencies
share a deck badly, since the deck takes the shortest step of any of them: one deck of 16 pairs and 16
buffers at eight frequencies took 233 s, against 5 to 6 s for each pair and buffer at one frequency.

The settings we tried, in order. Agreement is the largest error over the 16 codes at vtune 0.6 V. Where
it says offline, the model's law was evaluated in Python (which matches the SystemVerilog model within
4e-8) from the saved block results against the core-and-buffer transients of the same cells, run
separately with the agreement bench's transient; the scratch configuration of those design runs is not
kept. The CPU time is that of the block decks of one corner, run beside other workers' benches.

| # | setting | blocks CPU (s) | agreement (%) |
|---|---|---|---|
| 1 | before this change (commit fa067af, cell with the b3 section): one deck a swing of 12 cases, 3.6 ns records, mirrored start of every slow gate, third harmonic at codes 0, 5, 10 and 15, two runs | 176.9 at tt | 0.281 at tt |
| 2 | new cell, trim 8: pairs and buffers in one deck run free, tuning decks of 17 points with a 1.6 ns lead-in, harmonics at 8 codes and both taps in one deck a run | 567.9 at tt | 0.104 at tt, offline |
| 3 | as 2, one pair and buffer deck a swing and a code and tap, 0.8 ns lead-in and 8 ps first run for the tuning network, codes 0, 5, 8, 10 and 15 | 203.5 at ss_cold, 195.3 at ff_cold | 0.306 and 0.340, offline |
| 4 | as 2 and 3 with the 11 fF wire load of each run to the buffer, which the model had left out | as 2 and 3 | 0.427 at tt, 0.182 at ss_cold, 0.649 at ff_cold, offline |
| 5 | as 4, third harmonic to four runs at codes 0, 8 and 15 | 206.3 at tt, 217.2 at ff_cold | 0.117 at tt, 0.538 at ff_cold, offline |
| 6 | as 4, third and fifth harmonics, four runs, each corrected alone, codes 0, 5, 10 and 15 | 257 to 280 | 0.181, 0.116 and 0.522, offline; not converged |
| 7 | as 4, third harmonic, three runs, harmonic conductance in the swing law, codes 0, 5, 10 and 15 | 207 to 229 | 0.154, 0.079 and 0.407, offline; 0.154, 0.087 and 0.407 with codes 0 and 15 |
| 8 | as 7 with codes 0 and 15 and a third level point at 0.6 V | 179.3 at ff_cold | 0.371 at ff_cold, offline |
| 9 | as 7 with codes 0 and 15, bench runs on the 12.5 um trim capacitor | 139.5, 171.2 and 146.2 | 0.151, 0.112 and 0.291 |
| 10 | as 9 with the drive started at its mean (the model of attempt 8 in the tuning note) | 142.8 at tt | 0.260 at tt, 0.122 at ss_cold, 0.663 at ff_cold |
| 11 | as 10 with the fifth harmonic and Broyden steps, four runs | 163.4, 179.9 and 175.6 | 0.099, 0.125 and 0.133 |
| 12 | as 11 with the tank's common mode, the vtune table's midpoints and the outer level points (kept, Slope between the clamp taps) | 162.5, 171.4, 185.3 and 173.8 (tt, ss_hot, ss_cold, ff_cold) | 0.093, 0.119, 0.131 and 0.090 |

Rows 2 to 9 carried two errors of opposite sign that partly cancelled: the peak-started drive added
tuning capacitance, and the third harmonic alone left some out. Rows 2 to 8 are on the cell with the
10.4 um trim capacitor, rows 9 to 11 on the 12.5 um one. The tuning network's timing was tried on 17 points at tt: a 4 ps step with a 1.6 ns lead-in
took 14.2 s, and a 5 ps step with a 0.8 ns lead-in took 10.3 s but read 0.45 to 0.8 fF higher. A
lead-in from 0.4 to 3.6 ns moved no point by more than 0.05 fF, and a first run at 10 ps by no more than
0.15 fF.

### Clamp state of the tuning network

The tuning network's block runs hold clamp low, as the macro does in the loop. The calibration
counts with clamp high, and row count_state holds the two states together on the transistors (the
taps' D with clamp high against the settled loop state, within ±1% and at most 0.47% off at the four
corners in the CI run of 0458669, tuning note), so the same tables serve the model's calibration. The block runs were tried
with clamp high at tt, on the cell with its bypass tap a quarter of the way along each gate
resistor (commit ca72406). There the 38 gates of a deck each pull the one shared vvar node through
137 kOhm, and the tuning network read 0.4 to 3.5 fF more than with clamp low, most at low vtune.
The model's D rose by 0.52 to 0.59% at trims 4 to 6, its calibration picked trim 4 in place of 5, and
slope_error read +1.59% against +0.93%, so the change was not kept.

## Agreement

The agreement bench runs the core, coil, bias, buffer and clamp at trim 8 at each of the 16 codes at
vtune 0.6 V (`benches/core_rig.spice`, the divider's input stage standing in for the divider), each from
a settled bias, and compares the model's frequency with each. Figures from `signoff sim
signoff/puttank.toml agreement --corner CORNER --samples 0 -j 1` on the kept setting:

| corner | largest error | at code | swing law error (codes 0, 7, 15) | blocks CPU (s) | transients CPU (s) |
|---|---|---|---|---|---|
| tt | 0.093% | 6 | 0.168% | 162.5 | 416.5 |
| ss_hot | 0.119% | 15 | 0.310% | 171.4 | 392.0 |
| ss_cold | 0.131% | 15 | 0.206% | 185.3 | 459.3 |
| ff_cold | 0.090% | 15 | 0.435% | 173.8 | 529.8 |

The model runs above the transistors at the low codes and below them at the top three to five codes at
every corner. The machine ran up to 17 other ngspice runs beside these, so the CPU times carry some
spread (the same block decks took 164.7 to 188.2 s in the design runs of the same setting).

## Calibration and tuning

The calibration bench runs the calibration logic in Icarus against the model over 500 draws of k (3.3%
sigma), and the tuning bench runs the macro on transistors at the code and trim that the logic picks
with k = 1. The tuning bench also reads the macro at both clamp taps and at trim 15, vtune 0.6 V, for the
rows slope_error and trim_error. Figures from `signoff sim signoff/puttank.toml calibration --corner
CORNER --samples 0 -j 1` and the same for tuning, on the kept setting (commit 7eb0771 on main c4ac3eb):

| corner | yield | trims of the 500 draws | code, trim at k = 1 | kvco_min (MHz/V) | kvco_max (MHz/V) | vtune_at_target (V) |
|---|---|---|---|---|---|---|
| tt | 100% | 7 to 13, 153 at 10 | 6, 10 | 70.83 | 140.93 | 0.662 |
| ss_hot | 100% | 8 to 14, 180 at 10 | 6, 10 | 72.48 | 139.40 | 0.448 |
| ss_cold | 100% | 2 to 9, 151 at 6 | 6, 6 | 72.43 | 141.53 | 0.630 |
| ff_cold | 99.8% | 10 to 15, 166 at 13 (112 at trim 15) | 5, 13 | 70.19 | 142.22 | 0.636 |

| corner | tap difference, transistors (MHz) | model (MHz) | slope_error | counts in one long window | trim_error |
|---|---|---|---|---|---|
| tt | 31.54 | 31.85 | +1.01% | 403.6 | +0.092% |
| ss_hot | 31.50 | 31.79 | +0.92% | 403.2 | +0.015% |
| ss_cold | 32.29 | 32.03 | -0.83% | 413.4 | +0.023% |
| ff_cold | 31.28 | 31.73 | +1.46% | 400.3 | +0.070% |

The one draw missed at ff_cold has k = 1.102 (3.1 sigma heavy) and ends at code 0, trim 11, at 2.436 to
2.491 GHz. At ff_cold 112 of the 500 draws end at trim 15, where the ladder has no step left.

Before this change the model read the slope 1.5 to 2.3% high at every corner (attempt 0 below), and
kvco_min missed at tt and ff_cold. Every corner now lands within 10 counts of the target of 410 and
meets both Kvco rows, kvco_min by 0.3% at ff_cold and 1.2% at tt. slope_error still misses its 1% at tt
(by 0.007%) and ff_cold, and the 0.8% that the budget leaves at tt, ss_hot, ss_cold and ff_cold. The block
runs of the tuning bench took 169.8, 169.0, 199.4 and 174.9 s at tt, ss_hot, ss_cold and ff_cold,
beside up to 17 other ngspice runs on the machine, and each of its 12 macro runs 28 to 41 s (67 s for
code 0 at ff_cold).

## Slope between the clamp taps

The calibration logic trims vvar until the count difference between the clamp taps meets a fixed target,
so a model that reads this slope high stops short by a trim step or more (tuning note, "Kvco trim:
budget", which leaves about 0.8% for the model). The difference is about 1.2% of the frequency, so 0.8%
of it is about 0.4 fF per side between the taps.

We split the model's error offline: the model's law in Python from a run's saved block results, the
coil's need at each tap from the tuning bench's macro run there, and the blocks driven with that run's
own waveform (harmonics and common mode). The macro runs only judge the model, and nothing was fitted
to them. What we found:
- The common mode at 2 f and 4 f moves the tap-to-tap difference by 0.9% at tt and 1.3% at ff_cold
  (Harmonics).
- Outside the taps, the old two-point level grid held the harmonic term and the swing at their tap
  values. The picked trims put the effective taps 9 to 27 mV from trim 8's, and there the hold read the
  slope 0.5 to 3% higher than the term carried straight on, which the level grid now does.
- Linear interpolation of the vtune table read it 0.14 to 0.17% high (Trim and clamp levels).
- The harmonic term's interpolation in code moves both taps alike: at ff_cold, a harmonic run at code 5
  read 0.98 fF above the interpolation between codes 0 and 15 at both taps, which leaves the slope.
- The parts are steep. At ff_cold the harmonic term moves by about 1.4 fF per mV of third harmonic, and
  the tables by about 0.5 fF per mV of swing, so the swing law must hold its tap-to-tap change to about
  0.05%. With the kept setting, the swing law's share of the error is +0.42% at tt, 0 at ss_hot,
  +0.35% at ss_cold and +1.15% at ff_cold.

Attempts, with slope_error in % and the code and trim where the model picked them. "Offline" evaluates
the law against the saved macro runs at the trims shown, from block runs of the same setting.

| # | setting | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| 0 | before (row 11 of Block runs, merged with main at c4ac3eb) | +1.51 (6, 9), before the merge | +2.31 (6, 9) | +1.93 (6, 5), before the merge | +1.78 (5, 11) | tuning bench at ss_hot; at ff_cold, the model's block runs and pick and the macro at both taps in a scratch configuration |
| 1 | common mode in the harmonic runs, the pair's runs also drawing what the rest of the tank drew in its own; vtune table with midpoints | +1.81 (6, 9) | +0.60 (6, 9) | -0.56 (6, 6) | +4.93 (5, 10) | as 0, scratch configuration |
| 2 | as 1, harmonic term straight on beyond the taps | +1.00 | -0.02 | -1.66 | +3.22 | offline from 1 |
| 3 | midpoints and the straight harmonic term, no common mode | +0.58 | +1.68 | +0.56 | -1.83 (trim 10), -1.43 (trim 11) | offline from block runs of row 11 |
| 4 | as 3, the tuning network and the buffer with the common mode of the pair's own runs (kept) | +0.69 | +0.80 | -0.83 | +0.42 (trim 10), +0.76 (trim 11) | offline |
| 4 | the same, tuning bench | +1.01 (6, 10) | +0.92 (6, 10) | -0.83 (6, 6) | +1.46 (5, 13) | `signoff sim signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1` |
| 5 | 32 level points, harmonic term scaled by the blocks' current at 3 f (kept, Harmonic term across the trims), tuning bench after the ladder was re-centred | +0.49 (6, 8) | +0.72 (7, 8) | +0.06 (6, 3) | -0.32 (5, 11) | as 4 |

Attempt 1 brought the model's common mode within 0.7 mV and 5 degrees of the transients' at every
corner, but read ff_cold 4.9% high. At ff_cold, code 5, trim 8, the pair's run read 1.06 fF more
with the drawn current than without it at the lower tap and the same at the upper one, while the blocks
driven with the transient's waveform and no drawn current came within 0.33 fF of the coil's need at
both taps. We did not find why. Seven harmonic runs in place of four did not settle it either: with
attempt 1's setting at ff_cold, the slope at trim 8 moved between +1.7 and +2.45% from one run to the
next from the fifth run on.

The kept setting leaves out part of the common mode at tt, ss_hot and ss_cold, and does better than
attempt 2, which has it all, so some of its agreement is cancellation between parts that each err by
more. The error also grows with the trim, by about 0.33% a step above trim 8. At tt it rose from
+0.69% at trim 9 to +1.01% at trim 10, as the model's tuning network gained 1.41 fF of tap-to-tap difference on
the 9.3 mV step against 1.17 fF for the coil's need. At ff_cold it read +0.42, +0.76 and +1.46% at trims
10, 11 and 13: the model's difference grows with the shift about 1.17 times as fast as the transistors'.
The straight harmonic term carried it (Harmonic term across the trims). The row trim_error
does not show it, since a shift 10% short at trim 15 moves the frequency at vtune 0.6 V by only about
0.03%.

## With the ladder re-centred

The bias block's junction then went from 24 to 8 um, which raised every trim tap by about three steps
(varactor bias note), and the branch merged into main at 5d394c1. The picks moved down by two to three
trims, where the model's error is smaller. From `signoff sim signoff/puttank.toml tuning --corner CORNER
--samples 0 -j 1` (tuning note, attempt 11), agreement and calibration the same way:

| corner | code, trim | slope_error | trim_error | agreement | yield |
|---|---|---|---|---|---|
| tt | 6, 8 | +0.49% | +0.09% | 0.093% | 100% |
| ss_hot | 7, 8 | +0.72% | +0.02% | 0.118% | 100% |
| ss_cold | 6, 4 | -1.47% | +0.02% | 0.132% | 100% |
| ff_cold | 5, 11 | +0.79% | +0.07% | 0.090% | 99.8% (trims 8 to 15, 2 draws at 15) |

slope_error now misses only at ss_cold, and there with the model low, the other way from the error's
growth above trim 8. The agreement and yield at tt, ss_hot and ss_cold are from the CI run of commit
d782bc2, which read the same tuning figures at all four corners.

Before the branch landed, main tried the other way round: harmonic runs at the two outer level points
as well (four Broyden runs at each), on the two-level model without the common mode. It took the
block CPU from about 165 to 260 s a corner and read slope_error +0.27, +1.37, +0.22 and -2.50% at tt,
ss_hot, ss_cold and ff_cold (tuning note, attempt 10), with agreement 0.10 to 0.14%. The branch's
straight term is cheaper and closer, so main took it.

The block runs of a corner are now made once in a sign-off run (182.5 to 205.4 s of CPU a corner in the
CI run of d782bc2, four decks at a time). The first bench of the corner to ask
runs them and stores the parameters under a key of the corner's header and cells (comments left out),
the model's code and the netlists that the decks include; the corner's other benches wait on the lock
and load them, and print cpu_s_blocks = 0. A planted fault that changes any of these runs them again.

## Harmonic term across the trims

Before this change the model's tap-to-tap difference D grew with the trim shift about 1.17 times as fast
as the transistors', so slope_error moved by about 0.33% a trim step. We looked for the excess offline
at tt (code 6, trims 4, 8 and 12), ss_cold (code 6, trims 1, 4 and 8) and ff_cold (code 5, trims 8, 11
and 14). Each corner's block decks were run as the benches run them, the macro was run at both clamp
taps at each trim with the tuning bench's transient, and the law was evaluated in Python from the saved
block results. These scratch runs are outside the repository and are not kept. What we found (at tt
unless given):

- The shift is right. An operating point of the macro moved the varactor gates by 37.06 mV from trim 8
  to trim 4 and to trim 12, against 37.11 mV in the levels deck. The tuning network driven at 1.2 V with
  vvar at trim 4 or 12 read D within 0.15 and 0.27 fF of the table at the shifted vtune, and driven with
  the macro's own waveform within 0.05 fF.
- The swing law is right. Its swing came within 0.06% of the macro's fundamental in all six runs.
- Driven with each side of the macro's waveform (mean and harmonics 1 to 6), the blocks' D followed
  the coil's need from trim 4 to trim 12 within 0.2 fF. The pair's D fell by 2.19 fF over those eight
  steps, against 0.89 fF for the pair under the sinusoid in the model, while the tuning network's rose
  by 12.04 fF against the table's 11.71 fF. The excess is in the harmonic term, whose D the straight
  line held fixed at every trim.
- The model's own harmonic runs at the effective taps of trims 4, 8 and 12 lowered the term's D by
  0.42 fF from trim 4 to trim 12, and by 0.71 fF from trim 8 to trim 14 at ff_cold, against about
  1.1 and 1.0 fF that the transistors call for. Runs at more level points would also cost about 95 s of
  CPU a corner (With the ladder re-centred).
- The term goes with the tank's third harmonic. The term over the transistors' third harmonic came out
  the same at both taps within 0.1% at ff_cold and 0.25% at tt (trim 8). Scaled by the transistors'
  third harmonic at each trim, the law read slope_error flat across the trims within 0.5% at all three
  corners (last row below).

The kept law scales the term (capacitance and conductance) from its tap values by the size of the
blocks' current at 3 f under the sinusoid, taken from the driven runs' tables at the level point and the
code's swing (Parameter file). It needs no run of its own. Its estimate of the third harmonic falls by
1.50% at the lower tap and 0.58% at the upper one from trim 4 to trim 12 at tt, against 1.69 and 0.75%
for the transistors, and at ff_cold (trims 8 to 14) by 0.92 and 0.40% against 1.00 and 0.41%. The
harmonic that this current drives into the tank's admittance at 3 f moves 1.3 to 1.6 times as far as
the transistors' and over-corrects (attempt 5b). Note that the choice between 5b, 5c and 5 was made
against the transistors' third harmonic and slope at tt, ss_cold and ff_cold, so the bench figures at
those corners are not an independent test of it. ss_hot and the crossing are. No parameter was fitted.

Offline slope_error (%) at the trims given, from block runs of the kept decks:

| # | harmonic term along vtune | tt, trims 4, 8, 12 | ss_cold, trims 1, 4, 8 | ff_cold, trims 8, 11, 14 |
|---|---|---|---|---|
| 4 | straight on from the taps, four level points (before) | -0.96, +0.49, +1.92 | -2.30, -1.47, -0.45 | -0.33, +0.80, +2.22 |
| 5a | the same on the 32 level points | -0.53, +0.49, +1.67 | -1.71, -1.12, -0.45 | -0.33, +0.57, +1.71 |
| 5b | scaled by the harmonic that the blocks' current at 3 f drives into the tank's admittance at 3 f | +0.39, +0.49, -0.33 | -0.08, -0.17, -0.45 | -0.33, -1.51, -2.41 |
| 5c | as 5b, with the pair's own admittance at 3 f taken from the harmonic runs at the taps | +0.45, +0.49, -0.16 | -0.03, -0.15, -0.45 | -0.33, -1.23, -1.88 |
| 5 | scaled by the blocks' current at 3 f (kept) | +0.72, +0.49, +0.65 | +0.25, -0.01, -0.45 | -0.33, -0.31, -0.15 |
| check | scaled by the transistors' third harmonic, not a model | +0.54, +0.49, +0.52 | +0.03, -0.12, -0.45 | -0.33, -0.49, -0.47 |

The 32 level points are every trim's two effective taps, so the model reads the swing law there
without interpolating between the four points that it had before (attempt 5a).

With the kept law the model's D per trim step came to 1.003, 0.953 and 1.012 times the transistors'
at tt, ss_cold and ff_cold (trims 4 to 12, 1 to 8 and 8 to 14, offline), against 1.162, 1.108 and 1.207
before. Figures from `signoff sim signoff/puttank.toml tuning --corner CORNER --samples 0 -j 1`, agreement
and calibration the same way, on commit 0205791 (trims of the 500 draws in brackets; D is the
transistors' count difference between the taps in one long window):

| corner | code, trim | slope_error | trim_error | D | kvco_min, kvco_max (MHz/V) | agreement | swing_law | yield | blocks CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 8 | +0.49% | +0.08% | 412.9 | 72.15, 144.22 | 0.093% | 0.171% | 100% (3 to 11) | 161.5 |
| ss_hot | 7, 8 | +0.72% | +0.02% | 405.4 | 72.63, 139.98 | 0.110% | 0.237% | 100% (4 to 11) | 158.2 |
| ss_cold | 6, 3 | +0.06% | +0.03% | 410.9 | 72.10, 140.69 | 0.114% | 0.145% | 100% (0 to 6, 30 at trim 0) | 201.4 |
| ff_cold | 5, 11 | -0.32% | +0.06% | 406.9 | 71.16, 144.40 | 0.101% | 0.360% | 99.8% (8 to 15, 13 at trim 15) | 165.8 |

tt and ss_hot pick trim 8 as before, and their slope_error did not move, since the law is unchanged at
trim 8's taps. ff_cold keeps its pick and went from +0.79% to -0.32%, and ss_cold now picks trim 3 and
went from -1.47% to +0.06%. The block decks are the same as before, so their CPU time only moved with the load of
the machine. More draws now end at the ends of the ladder (30 at trim 0 at ss_cold, 13 at trim 15 at
ff_cold, against 2 at trim 15 before), because the model no longer reads D low at the low trims and high
at the high ones.

At the crossing ff_passives_wcs (`signoff sim tools/crossings.toml tuning --corner ff_passives_wcs
--samples 0 -j 1`) the pick moved from code 0, trim 6 to code 0, trim 3, and the transistors read
D = 401.1 counts, kvco_min 71.12 and kvco_max 142.61 MHz/V (154.58 before, crossings note), with slope_error +1.73% and
trim_error +0.08%. Macro runs there at trims 0, 3, 6 and 9 (code 0) put the model's D per step at 0.997
times the transistors', against 1.21 for the straight term evaluated from the same block runs. The
slope_error of +1.4 to +1.9% across those trims is the model's error at the taps at code 0 at this
crossing, which the trim does not move.

## Limits of the model

- The tap-to-tap difference that the slope count reads is about 1.2% of the frequency, so 0.8% of it
  asks for the two taps to agree to about 0.4 fF per side. Its parts err by more than that on their own
  (Slope between the clamp taps).
- The harmonic term is run at the taps only and carried to the other trims' effective taps in
  proportion to the blocks' current at 3 f, which the transistors' third harmonic, not the model's own
  harmonic runs, picked out among three laws (Harmonic term across the trims).
- The harmonic term is taken at codes 0 and 15 and interpolated between them. At ff_cold, code 5, this
  put it 0.98 fF low at both taps, which the agreement row sees and the slope does not.
- The tuning network and the buffer take the common mode of the pair's own runs, which leaves out what
  the tuning network adds to it: 1 to 2.5 mV at 2 f against 4 to 6 mV in the transients at tt, and 13
  to 26% low at ss_hot and ss_cold.
- At ff_cold the core-and-buffer transients of codes 0 to 2 lose the step at reltol 1e-3 and run again at
  the sign-off options, as the whole macro did (transient bench note).
