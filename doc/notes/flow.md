# Flow

The calibration logic puttank_cal is placed and routed by the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform, from synthesis through detailed routing and the final report. It has two clocks: clk_ref, the 25 MHz reference, and div, the divided VCO clock of up to 200 MHz. The window enters the div domain through a two-flop synchroniser, and the count is sampled back in the clk_ref domain two cycles after the window has closed, so no path between the two domains is timed.

The flow's inputs live in `flow/`, and `benches/flow.sh` copies them with the RTL into the bench's run folder, runs `make` of ORFS there and reads the figures back from the routed layout. Nothing that the flow writes lands in the repository.

## Constraints

| clock | port | period | remark |
|---|---|---|---|
| clk_ref | clk_ref | 40 ns | reference |
| div | div | 5 ns | divided VCO clock at its fastest |

- The two clocks are asynchronous groups, because the synchronisers carry the crossing.
- Inputs (rst_n, start) and outputs (band, en, clamp, hold, done) get 8 ns of external delay late and 0 ns early on clk_ref, counted from the mean arrival of the clock tree at the registers once the tree exists.
- Inputs are driven by sg13g2_buf_4 and outputs see 10 fF.
- Every delay is derated by 5% (early 0.95, late 1.05), at both corners.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs only one corner otherwise |
| SLOW_LIB_FILES, FAST_LIB_FILES | 1.08 V and 125 C, 1.32 V and -40 C | the kit's slow and fast standard-cell Liberty |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | a small block with room for routing and repair buffers |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks are crossed against the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | together with the tracks, shortens routing |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is sourced again after the tree is built so that the port delays follow it, then timing is repaired |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | a small margin over zero |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 50 um | keeps the root of the tree within a fanout of 8 (see below) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| PRE_DETAIL_ROUTE_TCL | `flow/fill.tcl` | filler is placed before detailed routing, so the router sees it |
| NUM_CORES | 2 | the machine is shared |

The SDC is passed to the post-CTS step as CALIBRATION_SDC, because SDC_FILE is unset in that step.

## Figures

The bench reads the final layout in one OpenROAD session with both corners loaded, the project's SDC sourced with the tree built, and the parasitics that the flow extracts once with RCX, which serve both corners. The CTS dummy loads (clkload0 to clkload7) are the only drivers left without parasitics, since their outputs are unconnected. It prints the worst setup and hold slack at each corner, their minimum as `worst_slack_ns`, the count of Liberty slew, capacitance and fanout violations, and the violations left by detailed routing as `route_violations`. A missing tool, a failed step or a report that can't be read stops the script with a non-zero exit.

The calibration RTL with its slope counts, trim and the study's threshold table (`rtl/puttank_cal.sv`) gave these figures with `signoff sim signoff/puttank.toml flow --corner tt --samples 0 -j 1`, with the flow's settings unchanged:

| figure | slow | fast |
|---|---|---|
| setup slack | 1.704 ns | 3.696 ns |
| hold slack | 0.256 ns | 0.103 ns |

| figure | value | placeholder table | first cut (188 lines) |
|---|---|---|---|
| worst slack | 0.103 ns (hold, fast) | 0.098 ns (hold, fast) | 0.105 ns (hold, fast) |
| violations after detailed routing | 0 | 0 | 0 |
| slew, capacitance and fanout violations | 0 | 0 | 0 |
| cells, filler left out | 1276 | 1309 (124 registers) | 531 (70 registers) |
| cell area | 18296 um^2 | 18585 um^2, 37% of the core | 8640 um^2, 39% of the core |
| die | 67003 um^2 | 262 by 262 um (68812 um^2) | 185 by 185 um (34312 um^2) |
| CPU time of the flow | 204.9 s | 213.2 s (detailed routing 155.4 s, global routing 26.8 s) | 95.9 s |
| wall time | 153 s | 157 s | 95 s |

The placeholder column is the same RTL with a threshold table of 296 counts and 1.5% steps, set before the trim study.

With the placeholder table the worst setup path was the carry of the 16-bit div counter at the slow corner (count[1] to count[10], 1.49 ns of slack in the 5 ns period), found with report_checks on the bench's final layout. In the first cut the same carry, then 10 bits wide, had 2.342 ns. Repair after the tree and after global routing found no setup or hold violation, and detailed routing reached zero violations in its fifth iteration (417, 157, 120, 3, then 0).

## Clock tree fanout

With CTS_BUF_DISTANCE at 100 um, the root buffer of clk_ref (clkbuf_0_clk_ref) drove all 16 leaf buffers of the H-tree directly, a fanout of 16 against Liberty's 8, while the slack and routing figures were clean (worst slack 0.118 ns, no routing violation). At 50 um and at 20 um the tree gained a level and no electrical violation was left. We kept 50 um, since 20 um took 147 s of CPU against 108 s. Each case was a full run of `benches/flow.sh` with only this setting changed. Since then the bench counts Liberty's slew, capacitance and fanout violations on the final layout as well.

## Not run

- `make lvs` is never run, because it fails as installed. `make drc` and metal density fill (USE_FILL) were not run either.
- The logic has no sign-off configuration of its own. These figures are the flow's, not signoff's timing.
