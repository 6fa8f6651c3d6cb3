Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and who worked concrete
cases through it by hand. Each fault they could show is listed here with its fix and the test or run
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
     - rows coverage_top and coverage_bottom (amplitude bench); calibration_yield is pending
       with the model.
   * - R3
     - The varactor works in depletion, where its bare slope falls about 3.6 times across the
       window, so kvco_min and kvco_max cannot both pass.
     - blocking
     - Cc in series and a C-V sweep of the kit device at four corners before sizing. The
       varactor's source and drain moved to vss, so the channel never inverts and the curve no
       longer turns back at the top of vtune.
     - C-V and branch runs and the transient Kvco at four corners in the tuning note; rows
       kvco_min, kvco_max and vtune_at_target, pending until the model's calibration picks the
       code.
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
     - omega^2 = 1/(LC) - (R/L)^2 with C from block AC runs.
     - pending (R5 and agreement) until the model exists.
   * - R6
     - The vdd/2 clamp through 10 kOhm fights a live loop-filter drive and leaves vtune near
       0.29 or 0.91 V.
     - major
     - The calibration logic raises hold while clamping, and the benches release the drive.
     - row clamp_error (clamp bench) at every corner.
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
