# Calibration logic

puttank_cal (rtl/puttank_cal.sv) picks the band code at start-up. It runs from the 25 MHz reference clk_ref and counts the divided clock div, which is the buffer clock over 16. A window of 80 reference cycles (3.2 us) holds 500 div edges at 2.5 GHz, so one count is 5 MHz at the VCO.

| port | direction | use |
|---|---|---|
| clk_ref | input | 25 MHz reference |
| rst_n | input | asserted low asynchronously, released through a two-flop synchroniser on clk_ref |
| start | input | starts one calibration, from idle or after done |
| div | input | divided VCO clock, up to 200 MHz |
| band[3:0] | output | band code to the macro, 0 while idle |
| en | output | enables the bias and the divider, high from start on |
| clamp | output | holds vtune at vdd/2 while the code is searched |
| hold | output | asks the PLL to keep its charge pump off while clamp is high |
| done | output | the code is set and vtune is released |

## Sequence

After start the logic raises en, clamp and hold, puts band at 8 and waits 50 reference cycles (2 us) for the bias and vtune to settle. It then sets the band by successive approximation from the MSB. Each trial code is counted over one window, and a count above 500 keeps its bit, since frequency falls as the code rises. After the fourth bit the neighbour on the other side of the target is counted, and the code whose count is closer to 500 is kept. The found code wins a tie, and it is also kept when the neighbour would leave 0 to 15, in which case no neighbour window is run. clamp and hold then fall and done rises, with en left high.

The neighbour's side needs the found code's own count, which is known for every found code but 0:
- a kept bit makes its trial the new found code, so a found code other than 0 was counted as a trial and counted above 500, and its neighbour is the code above
- code 0 is never a trial, so when no bit is kept it is counted in a window of its own first. Above 500 its neighbour is code 1, otherwise there is none (code -1).

The code is the one that `search()` in puttank/tuning.py gives on the same counts. The neighbour is counted afresh, although it was counted as a trial in most cases.

| register | width | use |
|---|---|---|
| state | 3 | idle, settle, window, drain, decide, finished |
| phase | 2 | search, own count of code 0, neighbour |
| timer | 7 | cycles left in settle, window and drain |
| trial_bit | 4 | one-hot bit under trial, zero after the search |
| code, found | 4 each | code being counted, code found by the search |
| found_count | 10 | count of the found code |
| captured | 10 | count after it has crossed back to clk_ref |
| window | 1 | counting window, in the clk_ref domain |
| window_meta, window_sync, window_last, count | 1, 1, 1, 10 | div domain: synchroniser, edge detect and the saturating counter |

A calibration takes 385 reference cycles at code 15 (four windows), 469 with a neighbour window and 553 when code 0 is counted on its own, about 15 to 22 us.

## Clock crossing

The window opens and closes on clk_ref and reaches the counter through two flops clocked by div. Both of its edges see the same latency, so the counter counts exactly the div edges inside the window, and the testbench checks this count against its own for every window. The counter restarts at 1 on the first div edge that sees the synchronised window high. It stops two or three div cycles after the window closes (under 25 ns at the lowest code), and the count is sampled into captured two reference cycles after the close, so every bit is settled when it crosses back. captured is the only clk_ref register that reads the div domain.

For timing, clk_ref and div are asynchronous clock groups. The path from count to captured is a crossing held still by the sequence, and the paths from window to window_meta and into the div-domain reset are crossings too. The div-domain flops take the synchronised reset as their asynchronous clear. Its release is not synchronised to div, but every div-domain flop holds its reset value at release because the window is low then.

If div stopped during a window, count would keep its last value. The VCO must run for the search to mean anything, so the logic has no watchdog for this.

## Benches

The logic bench (benches/logic.py) runs three parts in the run folder and prints one failure figure for each and their sum as `failures`. A missing tool, a failed build, an ngspice error or a figure that is not printed ends the bench with a non-zero exit.

- The calibration testbench (tests/logic/puttank_cal_tb.sv) runs the RTL against the real-number model with tests/cases/model_nominal.txt. For each case the testbench finds the k that puts one code's count, by the model's own frequency function at vdd/2, at a chosen value. The law then predicts the code by the search, and the case must be robust to the one count that the phase of div can add or remove (a case that is not fails the bench). The cases reach code 15 with no neighbour, code 15 and code 1 through the neighbour, code 0 with and without its own window, and four mid-band codes, two of them through the neighbour. Every calibration is also replayed on the counts seen in its windows, which checks the order of the trial codes and the search exactly.
- Two codes whose law counts lie equally far from 500 count 500 + d and 500 - d with d near 2.5 here, so the counts seen tie only for some phases of div. The testbench runs five k values around each of two such pairs (7 and 8, 0 and 1) and at k = 1, which all must give the replayed code and one of the two codes, and it fails unless at least one run counted a tie.
- The reset testbench (tests/logic/puttank_cal_reset_tb.sv) asserts reset before the first clock edge with start high, and then at 17 points of the sequence (settling, each edge of the first window, both drain cycles, the decision, later windows, the neighbour window and after done), each once just after a clock edge and once between edges. During reset and until the next start every output must be at its idle level, and an unknown or floating output fails at any time after reset is first asserted. Each reset is followed by a full calibration, which must find the code of the first one.
- The d_cosim run (benches/logic_cosim.sp) loads the same RTL in ngspice through d_cosim with simulation="ivlng", wrapped in tests/logic/puttank_cal_cosim.sv into one input and one output vector. An XSPICE d_osc is driven by a B source that holds the nominal tank law (the capacitance of model_nominal.txt, 1.6636 pF plus 38 fF a code, scaled by k, with the coil's series R), and a d_and gate with en and a d_fdiv divide by 16 feed div back. clk_ref, rst_n and start come from pulse sources through 50 Ohm and adc_bridges. Every bridge, gate and the d_cosim output has a delay of 1 to 50 ps in place of the default 1 ns. The deck's control section computes the law's counts, runs the search on them and counts a failure when the band differs, done is low, en is low, or clamp or hold is still high at 24 us. It also prints the law's 16 counts, and the bench runs `search()` of puttank/tuning.py on them (cosim_search) and counts one more failure when that differs from the deck's own search.

The d_cosim image is compiled with `iverilog -g2012 -o puttank_cal_cosim` in the run folder, where ngspice finds it by its sim_args, and ivlng.so, ivlng.vpi and libvvp.so are loaded from /usr/local/lib/ngspice. vlnggen (/usr/local/share/ngspice/scripts/vlnggen, run as `ngspice vlnggen FILE.v`) builds a Verilator library for d_cosim and is not used by the ivlng route.

## Nominal model parameters

tests/cases/model_nominal.txt takes the architecture's budget: 2 nH and 6.28 Ohm, a pair of 0.6 pF, a tuning branch of 0.45 pF at 0.6 V falling 155 fF/V (both sections alike), a buffer input of 0.05 pF, bank units of 10 fF off and 48 fF on (38 fF a step) and a swing falling from 1.0 V at code 0 to 0.8 V at code 15. Pair and buffer do not change with swing. The budget's 1.93 pF at code 7.5 and 0.6 V also carries the 0.6% that the switched current lowers the frequency, which the model's law leaves out, so the fixed capacitance is 0.4136 pF and the tank is 1.9486 pF there. 2.5 GHz then sits midway between code 7 (2.5127 GHz, 502.5 counts) and code 8 (2.4874 GHz, 497.5 counts) at k = 1.

## Results

From `signoff sim signoff/puttank.toml logic --corner tt --samples 0 -j 1` on the branch's last commit (about 3 s):

| figure | value |
|---|---|
| calibrations | 20 |
| ties_counted | 6 |
| calibration_failures | 0 |
| resets | 35 |
| reset_failures | 0 |
| cosim_band, cosim_expected, cosim_search (k = 1.0372) | 6, 6, 6 |
| cosim_failures | 0 |
| failures | 0 |

With tests/faults/neighbour_compare_reversed.patch applied to a copy of the project, the same command read calibration_failures 25, cosim_band 5 against 6, cosim_failures 1 and failures 26, and the row logic_bench missed.

## Model and tool notes

- puttank_model computes its clamp level in `always @*`, which does not run at time zero. With vdd and clamp set only by their declarations, the tank sees vtune 0 V until one of them changes (2.452 GHz in place of 2.513 GHz at code 7). Both testbenches assign vdd after time zero for this reason.
- Icarus 13 gives `$isunknown` of a concatenation as 1 even when every bit is known, so the reset testbench tests the reduction XOR of the outputs against x.
- The testbenches read the RTL's window, state, timer and captured by hierarchical name.
