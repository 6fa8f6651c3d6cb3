Design review
=============

The plan was read against the requirements alone, working concrete
cases through it. Each fault that this reading showed is listed here with its fix and the test or run
that covers it. Rows from a second reading of the plan carry the prefix S. A case whose test is not
built yet names the pending row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A DC-coupled complementary stack needs Vtn + abs(Vtp) of about 1.1 V at ss and 0 C, more
       than 1.08 V leaves above a tail, so the pair sits below threshold and does not start.
     - blocking
     - PMOS tail at the top, NMOS half cross-coupled at DC on vss, PMOS half cross-coupled
       through cap_cmim with its gates at vbp. vbp is made one pair Vsg below vdd - 0.25 V, so
       the tail keeps 0.25 V.
     - startup bench prints itail_ma and tail_vsd_v from a transient at every corner; rows
       startup and amplitude at ss_cold.
   * - R2
     - With the band centred at code 8.7 the bank misses the heavy-tank tail at ff_cold, and 2 to
       7% of the yield draws fail.
     - blocking
     - 2.5 GHz centred near code 7.5 at vtune 0.6 V with the coil's R included; unit cell of
       about 38 fF per side; two coverage targets at every corner.
     - rows coverage_top and coverage_bottom (amplitude bench) and calibration_yield
       (calibration bench: the RTL against the model, 500 draws) at every corner.
   * - R3
     - The varactor works in depletion, where its bare slope falls about 3.6 times across the
       window, so kvco_min and kvco_max cannot both pass.
     - blocking
     - Cc in series and a C-V sweep of the kit device at four corners before sizing. The
       varactor's source and drain moved to vss, so the channel never inverts and the curve no
       longer turns back at the top of vtune.
     - C-V and branch runs and the transient Kvco at four corners in the tuning note; rows
       kvco_min, kvco_max and vtune_at_target at the code that the model's calibration picks.
   * - R4
     - Start-up and amplitude budgeted at 2.5 GHz, where the coil loses least; f0 without the
       pair's capacitance overstates the factor.
     - major
     - Budget at code 15 and ss_hot with a 2.8 mA tail; f0 where Im(Y_pair + Y_tank) = 0.
     - startup bench takes the worst of codes 0 and 15 at vtune 0 and 1.2 V, and prints
       f0_hz_c15_v350 beside the amplitude bench's transient frequency_hz_c15_v350.
   * - R5
     - A model without the coil's series R reads 1.7 to 2.3% high and picks a code about three
       steps off.
     - major
     - omega^2 = 1/(LC) - (R/L)^2 in the model, with C from block runs.
     - unit test of the law on a Q 5 tank (2 nH, 2.0 pF, 6.28 Ohm, 2.466 GHz), which fails with
       a planted patch that drops R (tests/test_model.py); row agreement at every corner.
   * - R6
     - The vdd/2 clamp through 10 kOhm fights a live loop-filter drive and leaves vtune near
       0.29 or 0.91 V.
     - major
     - The calibration logic raises hold while clamping, and the benches release the drive. The
       model clamps at each corner's vdd/2.
     - row clamp_error (clamp bench) at every corner; the calibration bench runs the model at the
       corner's vdd.
   * - R7
     - With en low the divider's self-biased inverter rests at its trip point and draws current.
     - minor
     - en breaks the feedback and pulls the input to a rail.
     - rows idle_current and idle_divider (whole bench) at every corner.
   * - S1
     - A tail filter with a 1.6 us time constant has not settled 2 us after en, so the first
       count is low and calibration lands about 75 MHz high.
     - major
     - The tail and vvar filters are bypassed by switches while clamp is high.
     - rows settle_tail and settle_vvar (settle bench) at every corner.
   * - S2
     - Noise on vvar modulates the varactors with the full Kvco, and the estimate counted only
       the pair and tail.
     - major
     - vvar is taken from the reference pin through its own 100 kOhm and 5 pF filter; the estimate
       adds the varactor gate noise from .noise through Kvco.
     - phase_noise bench prints l_varactor_dbc_hz and adds it to l_1mhz_dbc_hz.
   * - S3
     - The clock output had no swing, common-mode or duty-cycle limit, so a weak or lopsided
       output passed every row.
     - major
     - Limits in the port table of the README.
     - rows output_swing, output_cm_low, output_cm_high, output_duty_low and output_duty_high
       (whole bench) at every corner.

A reading of the first landing, its netlists, waveforms and figures, gave the rows with prefix L.
Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - vvar followed the NMOS reference diode and rose at ss_hot, where the varactor's flat band
       falls, so Kvco spread 2.3 times across the corners.
     - blocking
     - vvar is a forward p+/n-well junction fed from its own mirror, which carries no process
       corner and falls with temperature as the flat band does. Its spread against the flat band
       fell from 252 mV to 67 mV.
     - block runs ``signoff sim tools/blocks.toml vvar`` and ``tuning_cv`` at four corners (tuning
       and varactor bias notes); rows kvco_min and kvco_max.
   * - L2
     - A window ratio near 2.0 and a MIM corner of about 8% leave no room inside 70 to 150 MHz/V.
     - blocking
     - A varactor section switched by b3 adds slope at the high codes, where a heavy MIM corner puts
       the calibrated code, and Cc and vvar were re-chosen. Three recorded attempts on this structure
       left kvco_min missed (tuning note). The measured trim of M1 later took the section's place,
       and both rows now hold at the four corners.
     - tuning bench at four corners; rows kvco_min, kvco_max, vtune_at_target.
   * - L3
     - The estimate took the pair's 20.5 MHz device flicker corner as Leeson's 1/f^3 corner, which
       added 13 dB at 1 MHz.
     - major
     - The row takes the white part plus each slow source's density from .noise weighted by its
       frequency slope from transient offset runs; the device-corner figure is printed as a bound.
       A 400 kOhm and 20 pF tail filter, a vbp filter and a longer tail lowered the flicker itself.
     - phase_noise bench at four corners (phase noise note); rows phase_noise and
       phase_noise_stretch.
   * - L4
     - Small-signal capacitances put the model 1.5 to 3% high.
     - major
     - The model takes large-signal capacitances from block transients driven at four swings, a
       swing law per code from the blocks' conductance balance, and the capacitance that the tank's
       third harmonic (about 10% of the fundamental) adds, from a balance at 3 f on the same blocks
       (model note).
     - rows agreement and swing_law (agreement bench) at every corner.
   * - L5
     - On the kit's RF card the first landing's 26-finger varactors lost most of their capacitance
       and Q, and its band, start-up and tuning all broke (RF card note).
     - blocking
     - The varactor is 64 single-finger instances of 8 um by 1 um on the RF card, and each pair
       device is two RF-card instances of 8 um fingers with a larger tail. The band was recentred
       with the trim MIM, which moved into the tuning cell.
     - startup, amplitude (with coverage_top and coverage_bottom) and tuning at four corners on the
       RF card, on the drawn cells in both configurations.
   * - L6
     - outp carried the divider's input and outn only its 50 fF, so the outputs sat apart at ss_hot.
     - minor
     - outn carries a copy of the divider's input stage and clock driver, gated by en.
     - whole bench output rows at every corner (transient bench note).
   * - L7
     - The 2.6 MHz gate-bias high-pass lowered the loop's Kvco, and a lower corner leaves the gates
       unsettled in every transient and at the calibration count.
     - major
     - 550 kOhm rhigh gate resistors put the corner near 140 kHz. Each is bypassed by a
       transmission gate while clamp is high, so the gates settle within the 2 us wait. Every
       transient bench starts from a settled gate bias and prints its frequency drift.
     - rows settle_vvar, settle_gate and clamp_error at every corner; gate_error_mv and drift_hz
       printed by every transient bench, the agreement bench's 16 transients included; the model's
       driven block runs start their slow gates settled in the same way.
   * - L8
     - coverage_bottom read 2.3848 GHz against 2.39 GHz at ff, 85 C and 1.08 V.
     - minor
     - Rerun on the RF-card design at that crossing.
     - crossing runs (crossings note).
   * - L9
     - The whole bench took 412 to 595 s with three macros in one 180 ns transient.
     - minor
     - One macro a transient of 80 ns, with at least 20 output and 8 divider cycles after settling,
       and the idle state in its own bench. The drawn cells are simulated with their parallel
       fingers folded into m, and the oscillator runs take reltol 1e-3, with a rerun at the sign-off
       options where ngspice loses the step. Run alone, the whole bench took 118.2 and 104.5 s at
       ss_cold, but 124.0 s and, with that rerun, 250.1 s at ff_cold, so the 120 s budget is still
       missed (row cpu_budget of the pending list).
     - CPU times in the README; rows idle_current and idle_divider from the idle bench.
   * - L10
     - The pending list promised two rule scripts of the project's own (LU.b and wide-line
       spacing).
     - minor
     - Not built. signoff's DRC runs the kit's deck, whose latch-up table holds LU.b and whose
       Metal tables hold the wide-line spacing rules, and the project writes no check that signoff
       makes. Those wide-line checks measure with shielding; the pending row says what that leaves
       unreported and what a run without shielding read on the drawn core.
     - own_rule_scripts row of the pending list.
   * - L11
     - One drawn core would leave the pair-alone admittance of the start-up bench on the schematic.
     - major
     - pair, tuning and bank are three drawn leaf cells, placed into the core by the layout script.
       Every bench of both configurations simulates them through their extracted view.
     - ``signoff run`` of both configurations in CI: DRC and LVS in core.toml, every row on the
       extracted cells.

Rows from the review of the second and third landings (prefix M) and of the plan for the Kvco trim
(prefix K):

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The whole Kvco window sits on one falling flank of the C-V, so every corner's window ratio is
       1.84 to 1.93 and the low ends spread 1.18 across the corners, and kvco_min read 65.4 MHz/V
       at ff_cold.
     - blocking
     - The calibration counts the divided clock at two clamp taps and trims vvar in 16 steps of
       about 12.7 mV, which scales the slope (tuning note, trim study, budget and attempt 12).
     - kvco_min and kvco_max at four corners at the code and trim that the model's calibration
       picks, with their margins printed: both hold, kvco_min by 1.05% at tt and 1.06% at ff_cold,
       short of the 2% aim (tuning note, attempts 7 to 13). The tuning bench at the four crossings
       holds both rows too (crossings note).
   * - M2
     - The agreement margin was 0.06% at ss_cold, largest at codes 5 to 8, where the harmonic term
       was interpolated across the b3 section's boundary.
     - major
     - The b3 section is gone (M4), so the tuning network has no boundary, and the harmonic runs
       are placed as the model note gives.
     - agreement at four corners: 0.09 to 0.14% (model note)
       after the block runs' drive start was mended (pending row agreement).
   * - M3
     - The buffer's input MIMs hang on tp and tn outside the drawn core with no wire load on that
       run, so the band sat higher in the benches than in silicon.
     - major
     - 11 fF per side beside the buffer in the macro's netlist and in every rig that builds core and
       buffer, from the run's planned length and metal (layout note).
     - coverage rows and amplitude at four corners.
   * - M4
     - The b3 section's gates, parked at vss for codes 0 to 7, swing below ground at ff_cold, so the
       parking path conducts on each negative peak. Measured before the change at code 5: lowest
       point -0.343 V, mean shift +31 mV, and the off bypass NMOS conducting in its channel (0.54 uA
       peak, 66 nA mean), while its drain junction does not.
     - major
     - The section is removed from the tuning cell; the measured trim carries the corner spread that
       it was added for. On the new cell the lowest varactor gate point at ff_cold is 0.556 V.
     - the gate_swing run of the tuning note at ff_cold; signoff run of core.toml on the new cell.
   * - M5
     - The phase-noise estimate left out the noise of the b3 section's gate resistors.
     - minor
     - With the section gone every gate resistor of the tuning cell sits on the two gate nodes that
       the estimate reads, and the trim ladder and select tree are part of the bias block in the same
       .noise run, so the varactor gate term holds them.
     - phase_noise at four corners: -108.14 dBc/Hz at ff_cold (phase noise note, attempt 10).
   * - M6
     - CI took 24 to 28 of its 30 minutes, and the model's block runs are made by three benches at
       every corner and again by the coil fault.
     - major
     - The block runs of a corner are made once and shared by its benches, keyed on the corner, the
       cells and the model's code; the calibration's draws run in four processes; the CPU time of
       every run is printed.
     - the whole of .ci/run on a clean clone: 38 minutes 30 s against 30 (commit 0458669), missed
       and carried as pending row cpu_budget; 29 minutes 2 s at a8c0243 with the same benches on a
       faster day of the host; the README's budgets table.
   * - K1
     - Steps of 6% and a slope read to ±2.7% do not fit the 150/70 budget.
     - blocking
     - Steps of 3% of the count difference (2.2% at first, widened for the crossings), windows of
       204.8 us with a 16-bit counter, and a trim range that covers the four corners and the four
       crossings, whose needs lie at trims 1.8 to 13.2.
     - kvco rows at four corners; the count difference printed against the transistors.
   * - K2
     - A fixed voltage step about vdd/2 misreads Kvco by 12 to 15% over the supply range.
     - blocking
     - Both levels are taps of the clamp's own ladder, at 0.3 and 0.5 of vdd, and the logic reads
       their count difference, whose ratio to kvco_min moved +0.4% and -1.5% with vdd at tt.
     - clamp_error at both taps; slope_error and the kvco rows at four corners; crossings at 1.08
       and 1.32 V.
   * - K3
     - An inversion-mode section cannot put its C-V peak at the top of the window at ss.
     - blocking
     - Not built; the trim of vvar carries the corner spread.
     - none needed.
   * - K4
     - Nothing compared the model's two-level difference with the transistors, and its 0.15 V grid
       read it 1 to 3.7% high.
     - major
     - Grid points at each corner's tap voltages, swing law and harmonic term at both taps, the
       block runs' drive started at its mean (12 to 17% down to 1.7 to 3.2%), the tank's common
       mode in the harmonic runs, midpoints in the vtune table, and the level terms carried past
       the taps, which took out a kink at the middle trim.
     - row slope_error (within ±1%) at four corners: +0.64, +0.92, +0.17 and -0.21% at tt,
       ss_hot, ss_cold and ff_cold (CI run of 0458669). The harmonic term follows the blocks' current at 3 f across
       the trims, so the model's count difference per trim step is within 5% of the transistors'
       (model note, attempt 5).
   * - K5
     - Tabulating each trim state would overrun CI.
     - major
     - A trim state is a shift of the tuning table's vtune axis by the bias block's own step.
     - row trim_error (trim 15 against transistors, within ±0.4%) at four corners: 0.09% at most;
       CI time.
   * - C1
     - With clamp high the gate bypass rectified the swing, so D read 10.6% low at tt and trims
       landed high.
     - major
     - Bypass moved to a tap 69 kOhm from the gate.
     - row count_state at four corners.

Self-biased blocks
------------------

The macro has no feedback amplifier. Each block that biases itself, and the run that shows it
starting at every corner:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - block
     - what must start
     - run
   * - divider input inverter
     - the inverter settles at its trip point through its feedback resistor once en rises, and
       toggles from the buffer output
     - whole bench at four corners (function and function_typical read the divided clock)
   * - buffer bias replica and outn dummy
     - the replica sets the input gates one Vgs above the tail headroom; the dummy's inverter biases
       as the divider's does
     - whole bench output rows at four corners
   * - bias block after en
     - the reference, tail mirror, vbp replica and vvar junction come up from the off state with the
       filters bypassed by clamp
     - settle bench at four corners (settle_tail, settle_vvar, settle_gate)
