* puttank_cal through d_cosim against an XSPICE VCO and divide-by-16 on the nominal law

.param vdd=1.2 k=1.0151
.param coil_l=2n coil_r=6.28
.param tank_c=1.6636p unit_c=38f
.param tuning_amplitude=126.93f tuning_length=0.62 trim_step=9m tap_low=0.3 tap_high=0.5
.csparam k={k} coil_l={coil_l} coil_r={coil_r} tank_c={tank_c} unit_c={unit_c} vdd={vdd}
.csparam tuning_amplitude={tuning_amplitude} tuning_length={tuning_length} trim_step={trim_step}
.csparam tap_low={tap_low} tap_high={tap_high}

* REFERENCE AND CONTROLS
* Driven through 50 Ohm into 0.1 pF, with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclk clk_source clk 50
cclk clk 0 0.1p
vrst rst_source 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_source rst 50
crst rst 0 0.1p
vstart start_source 0 pwl(0 0 400n 0 401n {vdd} 480n {vdd} 481n 0)
rstart start_source start 50
cstart start 0 0.1p

aref [clk rst start] [d_clk d_rst d_start] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* CALIBRATION LOGIC
* iverilog output in the run folder; one input and one output vector, most significant bit first
acal [d_clk d_rst d_start d_div]
+ [d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_en d_clamp d_level d_hold d_done] cal
.model cal d_cosim(simulation="ivlng" sim_args=["puttank_cal_cosim"] delay=10p)

aout [d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_en d_clamp d_level d_hold d_done]
+ [b3 b2 b1 b0 t3 t2 t1 t0 en clamp level hold done] logic_level
.model logic_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* VCO
* The nominal tank law with the coil's series R, scaled by k. The tuning branch is the closed form of
* the table in model_nominal.txt, read at vtune less the trim's shift of the varactor bias. vtune is
* held at the upper tap, or at the lower tap with level high, while clamp is high. The oscillator
* control is in GHz.
vtune vtune 0 0.3
btune vtank 0 v = v(clamp) > {vdd/2} ? (v(level) > {vdd/2} ? {tap_low * vdd} : {tap_high * vdd}) : v(vtune)
bcode code 0 v = 8 * (v(b3) > {vdd/2}) + 4 * (v(b2) > {vdd/2}) + 2 * (v(b1) > {vdd/2}) + (v(b0) > {vdd/2})
btrim trim 0 v = 8 * (v(t3) > {vdd/2}) + 4 * (v(t2) > {vdd/2}) + 2 * (v(t1) > {vdd/2}) + (v(t0) > {vdd/2})
bshifted shifted 0 v = v(vtank) - {trim_step} * (v(trim) - 8)
bghz ghz 0 v = 1e-9 * sqrt(1 / ({coil_l} * {k} * ({tank_c} + {unit_c} * v(code)
+ + {tuning_amplitude * tuning_length} * (exp((0.6 - v(shifted)) / {tuning_length}) - 1)))
+ - ({coil_r} / {coil_l}) ^ 2) / (2 * pi)

avco ghz d_vco vco
.model vco d_osc(cntl_array=[1 4] freq_array=[1e9 4e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* DIVIDER
agate [d_vco d_en] d_gated gate
.model gate d_and(rise_delay=1p fall_delay=1p)
adiv d_gated d_div divide
.model divide d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)

.options interp
.control
set num_threads=1
save b3 b2 b1 b0 t3 t2 t1 t0 en clamp level hold done
tran 10n 870u

* cosim result at the end of the run
let last = length(time) - 1
let half = vdd / 2
let band = 8 * (b3[last] gt half) + 4 * (b2[last] gt half) + 2 * (b1[last] gt half) + (b0[last] gt half)
let trimmed = 8 * (t3[last] gt half) + 4 * (t2[last] gt half) + 2 * (t1[last] gt half) + (t0[last] gt half)
let finished = done[last] gt half
let enabled = en[last] gt half
let released = (clamp[last] lt half) * (hold[last] lt half) * (level[last] lt half)

* the codes of the two slope counts, 1 us after level rises for each
meas tran first_slope when v(level)=$&half rise=1
meas tran second_slope when v(level)=$&half rise=2
let probe = first_slope + 1u
meas tran first_b3 find v(b3) at=$&probe
meas tran first_b2 find v(b2) at=$&probe
meas tran first_b1 find v(b1) at=$&probe
meas tran first_b0 find v(b0) at=$&probe
let probe = second_slope + 1u
meas tran second_b3 find v(b3) at=$&probe
meas tran second_b2 find v(b2) at=$&probe
meas tran second_b1 find v(b1) at=$&probe
meas tran second_b0 find v(b0) at=$&probe
let first_code = 8 * (first_b3 gt half) + 4 * (first_b2 gt half) + 2 * (first_b1 gt half) + (first_b0 gt half)
let second_code = 8 * (second_b3 gt half) + 4 * (second_b2 gt half) + 2 * (second_b1 gt half) + (second_b0 gt half)

* THE LAW'S SEQUENCE
* frequency in Hz for a code, a trim and vtune
define law(code, state, volts) sqrt(1 / (coil_l * k * (tank_c + unit_c * code + tuning_amplitude * tuning_length * (exp((0.6 - volts + trim_step * (state - 8)) / tuning_length) - 1))) - (coil_r / coil_l) ^ 2) / (2 * pi)
let upper = tap_high * vdd
let lower = tap_low * vdd

* RTL's slope thresholds in counts of one long window, j = 0 first
let thresholds = vector(15)
compose thresholds values 512 497 482 468 455 441 429 416 404 392 381 370 359 348 338
let index = 0
repeat 15
  let value = thresholds[index]
  echo threshold_$&index = $&value
  let index = index + 1
end

* the search of puttank/tuning.py on the counts of 80-cycle windows at trim 8
let counts = vector(16)
let index = 0
repeat 16
  let counts[index] = 0.2e-6 * law(index, 8, upper)
  let value = counts[index]
  echo law_count_$&index = $&value
  let index = index + 1
end
let found = 0
let step = 8
while step ge 1
  if counts[found + step] gt 500
    let found = found + step
  end
  let step = step / 2
end
if counts[found] gt 500
  let neighbour = found + 1
else
  let neighbour = found - 1
end
if neighbour ge 0 & neighbour le 15
  if abs(counts[neighbour] - 500) lt abs(counts[found] - 500)
    let found = neighbour
  end
end

* first slope count over 5120 cycles
let slope = 12.8e-6 * (law(found, 8, upper) - law(found, 8, lower))
let first = 8 - 8
let index = 0
repeat 15
  if slope lt thresholds[index]
    let first = first + 1
  end
  let index = index + 1
end
echo law_slope_first = $&slope

* recheck at the new trim, the found code first and winning a tie
let best = found
let best_distance = abs(0.2e-6 * law(found, first, upper) - 500)
let neighbour = found - 1
repeat 2
  if neighbour ge 0 & neighbour le 15
    let distance = abs(0.2e-6 * law(neighbour, first, upper) - 500)
    if distance lt best_distance
      let best = neighbour
      let best_distance = distance
    end
  end
  let neighbour = neighbour + 2
end

* second slope count
let slope = 12.8e-6 * (law(best, first, upper) - law(best, first, lower))
let second = first - 8
let index = 0
repeat 15
  if slope lt thresholds[index]
    let second = second + 1
  end
  let index = index + 1
end
if second lt 0
  let second = 0
end
if second gt 15
  let second = 15
end
echo law_slope_second = $&slope

let failures = (band ne best) + (trimmed ne second) + (finished eq 0) + (enabled eq 0) + (released eq 0)
let failures = failures + (first_code ne found) + (second_code ne best)
echo cosim_band = $&band
echo cosim_trim = $&trimmed
echo cosim_found = $&found
echo cosim_first_slope_code = $&first_code
echo cosim_second_slope_code = $&second_code
echo cosim_first_trim = $&first
echo cosim_expected_band = $&best
echo cosim_expected_trim = $&second
echo cosim_done = $&finished
echo cosim_failures = $&failures
.endc

.end
