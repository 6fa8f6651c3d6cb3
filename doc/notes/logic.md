# Calibration logic

puttank_cal (rtl/puttank_cal.sv) sets the band code and the varactor bias trim at start-up. It runs from the 25 MHz reference clk_ref and counts the divided clock div, which is the buffer clock over 16. A short window of 80 reference cycles (3.2 us) holds 500 div edges at 2.5 GHz, so one count is 5 MHz at the VCO. A long window of 5120 cycles (204.8 us) holds about 32,000 edges there, and one count is 78.125 kHz.

| port | direction | use |
|---|---|---|
| clk_ref | input | 25 MHz reference |
| rst_n | input | asserted low asynchronously, released through a two-flop synchroniser on clk_ref |
| start | input | starts one calibration, from idle or after done |
| div | input | divided VCO clock, up to 200 MHz |
| band[3:0] | output | band code to the macro, 0 while idle |
| trim[3:0] | output | varactor bias trim to the bias block, 8 while idle and at the start of a calibration |
| en | output | enables the bias and the divider, high from start on |
| clamp | output | holds vtune on the clamp's ladder while the code and trim are measured |
| level | output | with clamp high, moves the clamp from its upper tap (0.5 vdd) to its lower tap (0.3 vdd) |
| hold | output | asks the PLL to keep its charge pump off while clamp is high |
| done | output | band and trim are set and vtune is released |

## Sequence

After start the logic raises en, clamp and hold, puts band at 8 and trim at 8 with level low, and waits 50 reference cycles (2 us) for the bias and vtune to settle. It then sets the band by successive approximation from the MSB. Each trial code is counted over one short window, and a count above 500 keeps its bit, since frequency falls as the code rises. After the fourth bit the neighbour on the other side of the target is counted, and the code whose count is closer to 500 becomes the found code. The found code wins a tie, and it is also kept when the neighbour would leave 0 to 15, in which case no neighbour window is run.

The neighbour's side needs the found code's own count, which is known for every found code but 0:
- a kept bit makes its trial the new found code, so a found code other than 0 was counted as a trial and counted above 500, and its neighbour is the code above
- code 0 is never a trial, so when no bit is kept it is counted in a window of its own first. Above 500 its neighbour is code 1, otherwise there is none (code -1).

The search gives the code that `search()` in puttank/tuning.py gives on the same counts. The neighbour is counted afresh, although it was counted as a trial in most cases.

The tuning slope is then measured at the found code. level rises, which moves vtune to the lower tap, and after 50 cycles of settling one long window is counted. level falls, and after another 50 cycles a second long window is counted at the upper tap. The difference D of the two counts (upper less lower) is the frequency change over 0.2 vdd in counts, and it moves the trim by a correction from -8 to +7 (see below). The trim saturates at 0 and 15. Both long windows run with clamp high. The varactor gates then sit at vvar through the 69 kOhm left of each gate resistor, as they do through the whole resistor once clamp falls, so D is the slope that the loop runs on (row count_state, tuning note).

At the new trim the found code is counted again in a short window at the upper tap, then the code below it and the code above it where they lie inside 0 to 15, each after 50 cycles of settling. A code replaces the best one only when its count is strictly closer to 500, so the found code wins a tie with either neighbour. A second slope count at the kept code sets the trim again in the same way. It also takes out the spread of the trim step, because the first correction moved D by the step that the bias block really has. clamp, hold and level then fall and done rises, with en left high.

## Trim rule

One trim step raises the varactor gate bias by about 12.7 mV at tt (11.2 to 13.4 mV over the sign-off corners), which multiplies the count difference D between the taps by about 1.03 on the transistors (exp(step / 0.42 V), trim study in the tuning note), so the thresholds form a geometric ladder around the target:

    correction = -8 + (number of j in 0..14 with D < THRESHOLD[j])
    THRESHOLD[j] = round(SLOPE_TARGET * STEP_RATIO ^ (7.5 - j))

The RTL holds the 15 thresholds as a literal table (THRESHOLDS). SLOPE_TARGET = 410 counts and STEP_RATIO = 1.03 come from the trim budget of the tuning note, which puts the target inside 392.7 to 427.2 counts, where both Kvco rows hold at every corner. The ratio was 1.022 with the 9.3 mV step of the earlier ladder, which could not reach the hot crossings with bcs passives (tuning note, attempt 12).

| j | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| THRESHOLD | 512 | 497 | 482 | 468 | 455 | 441 | 429 | 416 | 404 | 392 | 381 | 370 | 359 | 348 | 338 |

A D of 410 counts is 32.0 MHz between the taps. D measures the frequency change over 0.2 vdd, and the span and the local slope move opposite ways with vdd, so its ratio to kvco_min moves only +0.4% and -1.5% between 1.08 and 1.32 V at tt. A D below 338 gives +7, and one of 512 or more gives -8. The window count can gain or lose one edge by the phase of div, so each count is the floor or the ceiling of its law value and D can be off by up to two counts. Two tests in tests/test_benches.py check the table, as the logic bench reads it, against the rule in its comment and against the copy in the d_cosim deck.

## Timing

| step | cycles |
|---|---|
| settling after start | 50 |
| first search window (80, drain 2, decision 1) | 83 |
| each later search window, with 1 cycle of settling | 84 |
| band search, four trials and the own count of code 0 or a neighbour | 385 to 553 |
| slope count, two times settling, long window, drain and decision | 2 x 5173 = 10,346 |
| recheck, two or three times settling, short window, drain and decision | 266 or 399 |
| second slope count | 10,346 |
| whole calibration | 21,343 to 21,644 (853.7 to 865.8 us) |

The testbench read 21,343 cycles at code 15 without its neighbour, 21,427 at code 15 with it and at code 0 without it, 21,644 at code 0 with its own window and its neighbour, and 21,560 for every code between.

## Registers

| register | width | use |
|---|---|---|
| state | 3 | idle, settle, window, drain, decide, finished |
| phase | 3 | search, own count of code 0, neighbour, lower-tap slope window, upper-tap slope window, recheck |
| second | 1 | the second slope count is under way |
| timer | 13 | cycles left in settle, window and drain, in its own process with reload and load from the sequence |
| trial_bit | 4 | one-hot bit under trial, zero after the search |
| code, found, best | 4 each | code being counted, code found by the search, best code of the recheck so far |
| trim | 4 | the trim output |
| found_count | 16 | count of the found code, or of the best code in the recheck |
| lower_count | 16 | long window at the lower tap |
| captured | 16 | count after it has crossed back to clk_ref |
| window | 1 | counting window, in the clk_ref domain |
| band, en, clamp, level, hold, done | 4, 1 each | outputs, registered from the next state |
| window_meta, window_sync, window_last, count | 1, 1, 1, 16 | div domain: synchroniser, edge detect and the saturating counter |

The counter holds 16 bits, since a long window holds about 36,000 counts at code 0. The slope D is a 17-bit signed difference, so an upper count below the lower one lies under every threshold and gives +7.

## Clock crossing

The window opens and closes on clk_ref and reaches the counter through two flops clocked by div. Both of its edges see the same latency, so the counter counts exactly the div edges inside the window, and the testbench checks this count against its own for every window. The counter restarts at 1 on the first div edge that sees the synchronised window high. It stops two or three div cycles after the window closes (under 25 ns at the lowest code), and the count is sampled into captured two reference cycles after the close, so every bit is settled when it crosses back. captured is the only clk_ref register that reads the div domain, and lower_count, found_count and the slope are taken from it.

For timing, clk_ref and div are asynchronous clock groups. The path from count to captured is a crossing held still by the sequence, and the paths from window to window_meta and into the div-domain reset are crossings too. The div-domain flops take the synchronised reset as their asynchronous clear. Its release is not synchronised to div, but every div-domain flop holds its reset value at release because the window is low then.

If div stopped during a window, count would keep its last value. The VCO must run for the calibration to mean anything, so the logic has no watchdog for this.

## Benches

The logic bench (benches/logic.py) runs three parts in the run folder and prints one failure figure for each and their sum as `failures`. A missing tool, a failed build, an ngspice error or a figure that is not printed ends the bench with a non-zero exit.

- The calibration testbench (tests/logic/puttank_cal_tb.sv) runs the RTL against the real-number model once for each of five model files. Every window is recorded with its band, trim, level, length and the div edges counted by the testbench itself. Each count must be the floor or the ceiling of the model law's count for that window, and the whole sequence is replayed on the counts seen (search, first slope count, recheck, second slope count). The windows must come in the replay's order with the code, trim, level and length that it needs, and the band and trim at done must be the replay's.
- The law then judges each step. On model_nominal.txt nine strict cases place one code's count at trim 8 by the choice of k, which reaches code 15 with and without its neighbour, code 0 with and without its own window, and four mid-band codes. Their search must be robust to the one count that the phase of div can add or remove, and must give the law's code. For the first trim, the kept code and the second trim the testbench forms the set of results that the law's counts allow with each count at its floor or its ceiling. The result must lie in that set, and a set of more than one result is counted as an undecided step. The thresholds are read from the RTL's table.
- Ties in the search: five k values around each of two pairs whose law counts at trim 8 lie equally far from 500 (7 and 8, 0 and 1), and k = 1. Each must find one of the two codes, and the run fails unless some window pair counted a tie. Ties in the recheck: five k values around a pair whose counts are equally far from 500 at the trim that the first slope count gives (codes 7 and 8 on the nominal file, 6 and 7 on model_slope_90.txt). The run fails unless the recheck counted a tie of the found code with a neighbour.
- Draws: eight values of k from 0.934 to 1.066 on each model file. The slope files reach trim 15 (model_slope_70.txt) and trim 0 (model_slope_130.txt), and the other three must end some calibration at a trim from 1 to 14. The bench prints the trims reached on each file.
- The reset testbench (tests/logic/puttank_cal_reset_tb.sv) asserts reset before the first clock edge with start high, then at 17 points of the band search and after done, and at 16 points after the search: settling and the first, middle and last cycle of the lower-tap window, settling, the middle and the drain of the upper-tap window, the trim update, the first cycle at the new trim, each recheck window and its last decision, and the middle of the lower-tap window, the end of the upper-tap window and the trim update of the second slope count. Each point is taken once just after a clock edge and once between edges. During reset and until the next start every output must be at its idle level (band 0, trim 8, the rest low), and an unknown output fails at any time after reset is first asserted. Each reset is followed by a full calibration, which must give the band and trim of the first one. The testbench runs at k = 0.975, where every count of the sequence lies at least one count away from a decision, so the repeat cannot differ by the phase of div.
- The d_cosim run (benches/logic_cosim.sp) loads the same RTL in ngspice through d_cosim with simulation="ivlng", wrapped in tests/logic/puttank_cal_cosim.sv into one input and one output vector. An XSPICE d_osc is driven by a B source that holds the nominal tank law in closed form, scaled by k, with the coil's series R. Its tuning branch is read at vtune less the trim's shift (9 mV a step from trim 8), and vtune is held at 0.5 vdd or, with level high, 0.3 vdd while clamp is high. A d_and gate with en and a d_fdiv divide by 16 feed div back. clk_ref, rst_n and start come from pulse sources through 50 Ohm and adc_bridges, and every bridge, gate and the d_cosim output has a delay of 1 to 50 ps in place of XSPICE's default 1 ns. The deck runs 870 us at k = 1.0151, where every step of the law's sequence is at least a count from a decision. Its control section runs the sequence on the law's counts (search, first trim, recheck, second trim) and counts a failure when the band or trim at the end differs, when the code of either slope count differs from the law's (read 1 us after each rise of level), when done or en is low, or when clamp, hold or level is still high. The bench runs `search()` of puttank/tuning.py on the law's counts that the deck prints and counts one more failure when that differs from the deck's found code, and one more when the deck's copy of the thresholds differs from the RTL's table.

The d_cosim image is compiled with `iverilog -g2012 -o puttank_cal_cosim` in the run folder, where ngspice finds it by its sim_args, and ivlng.so, ivlng.vpi and libvvp.so are loaded from /usr/local/lib/ngspice. vlnggen (/usr/local/share/ngspice/scripts/vlnggen, run as `ngspice vlnggen FILE.v`) builds a Verilator library for d_cosim and is not used by the ivlng route. d_osc places an analog time point at each of its edges, so the deck writes its vectors on a 10 ns grid (`.options interp`) to keep the output small.

## Nominal model parameters

tests/cases/model_nominal.txt takes the architecture's budget: 2 nH and 6.28 Ohm, a pair of 0.6 pF, a buffer input of 0.05 pF and bank units of 10 fF off and 48 fF on (38 fF a step). The budget's 1.93 pF at code 7.5 and 0.6 V also carries the 0.6% that the switched current lowers the frequency, which the model's law leaves out, so the fixed capacitance is 0.4136 pF and the tank is 1.9486 pF there. 2.5 GHz then sits midway between code 7 (2.5127 GHz, 502.5 counts) and code 8 (2.4874 GHz, 497.5 counts) at k = 1.

The tuning branch is one exponential flank, 0.45 pF at 0.6 V,

    C(v) = 0.45 pF + A * 0.62 V * (exp((0.6 V - v) / 0.62 V) - 1)

with A = 126.93 fF/V, so that its mean slope between the two taps (0.36 and 0.6 V) is the budget's 155 fF/V. It is tabulated from -0.2 to 1.4 V every 50 mV, alike at both swings. We use the flank in place of the budget's straight line, because a shift of the vtune axis leaves a straight line's slope unchanged and the second slope count could not show a trim's effect on it. The swing falls from 1.0 V at code 0 to 0.8 V at code 15 at the upper tap and is taken 2.4% lower at the lower tap, since there the frequency is about 1.2% lower and the coil's parallel resistance falls with its square. Pair and buffer do not change with swing, and the harmonic term is zero at both taps, as the budget has none. The trim shift is 9 mV a step with trim 8 at 0, and the clamp taps are 0.3 and 0.5 of vdd. At k = 1 the nominal file's law gives D = 318 at code 7 and 309 at code 8. The budget's 155 fF/V lies about 22% below the drawn cell's slope, so the table takes this file's trim to 15.

model_slope_70.txt, model_slope_120.txt, model_slope_140.txt and model_slope_200.txt scale the tuning branch's change about its value at 0.6 V by 0.7, 1.2, 1.4 and 2.0. They are written by `tools/slope_cases.py` from the nominal file. The band search at the upper tap is therefore the nominal file's, and D scales with the factor. The factors were first 0.7, 0.9, 1.1 and 1.3, set for a placeholder table of 296 counts and 1.5% steps. With the study's table those files ended at trim 15 or in the middle, so four reach checks failed (the nominal file's included), and the factors were moved so that the files again end at 15, in the upper and lower middle, and at 0. The nominal file now carries no reach check.

## Results

From `signoff sim signoff/puttank.toml logic --samples 0 -j 1` (run at tt) with the 1.03 threshold table (about 105 s of wall time):

| figure | value |
|---|---|
| calibrations | 70 |
| ties_counted (search) | 9 |
| recheck_ties_below, recheck_ties_above | 9, 0 |
| undecided_steps | 45 |
| calibration_failures | 0 |
| trims at done, model_nominal.txt | 14 and 15 |
| trims at done, model_slope_70.txt | 15 |
| trims at done, model_slope_120.txt | 8 and 10 to 15 |
| trims at done, model_slope_140.txt | 2, 3 and 5 to 8 |
| trims at done, model_slope_200.txt | 0 |
| resets | 67 |
| reset_failures | 0 |
| cosim band and trim, and the law's (k = 1.0151) | 7 and 15, 7 and 15 |
| cosim first trim, codes of both slope counts | 15, 7 and 7 |
| cosim_failures | 0 |
| failures | 0 |

With tests/faults/neighbour_compare_reversed.patch applied to a copy of the project and the earlier 1.022 table, the same command read calibration_failures 74, reset_failures 0 and cosim_failures 3 (both slope counts ran at code 6 against the law's 7, and the band ended at 6), failures 77, and the row logic_bench missed. Note that the recheck mends the reversed neighbour compare in most calibrations, so the final band alone would not show it.

The calibration bench (benches/calibration_tb.sv) took 161.3 s of CPU time for 500 draws of k (3.3% sigma, numpy's default_rng with seed 1, as benches/calibration.py draws them) on model_nominal.txt at vdd 1.2 V, with `vvp -n` of the bench, the model and the RTL while other workers' jobs shared the machine (load average about 2.6). All 500 draws held 2.5 GHz between vtune 0.35 and 0.85 V, and the trims at done ranged from 0 to 11. About 95% of each calibration is the four long windows, and nearly all of the time goes into the div periods (about 135,000 a draw) through the model's divider and the RTL's counter. On 20 draws, three changes took 0.42 s a draw down to 0.32 s: the divider schedules the falling edge of div with the rising one, so its process wakes once a period, the timer has a process of its own, so the sequence logic does not run on every count of the timer, and the bench waits for done in one fork in place of a loop over cycles. Scheduling 16 periods at a time in the divider was slower (0.36 s a draw).

## Model and tool notes

- Icarus 13 supports neither unpacked nor packed array parameters, so the threshold table is one 240-bit vector with j = 0 in its most significant 16 bits. Icarus functions take inputs only, so the testbench's law functions leave their side results in module variables.
- Icarus 13 gives `$isunknown` of a concatenation as 1 even when every bit is known, so the reset testbench tests the reduction XOR of the outputs against x.
- The testbenches read the RTL's window, state, phase, second, timer, expired, captured and THRESHOLDS by hierarchical name.
- The model reads its parameter file in an initial block, so the testbenches call the law one time step after time zero.
