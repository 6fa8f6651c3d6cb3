* puttank_cal through d_cosim against an XSPICE VCO and divide-by-16 on the nominal law

.param vdd=1.2 k=1.0372
.param coil_l=2n coil_r=6.28
.param tank_c=1.6636p unit_c=38f tuning_slope=155f
.csparam k={k} coil_l={coil_l} coil_r={coil_r} tank_c={tank_c} unit_c={unit_c} tuning_slope={tuning_slope} vdd={vdd}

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
acal [d_clk d_rst d_start d_div] [d_b3 d_b2 d_b1 d_b0 d_en d_clamp d_hold d_done] cal
.model cal d_cosim(simulation="ivlng" sim_args=["puttank_cal_cosim"] delay=10p)

aout [d_b3 d_b2 d_b1 d_b0 d_en d_clamp d_hold d_done] [b3 b2 b1 b0 en clamp hold done] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* VCO
* The tank law with the coil's series R: the nominal capacitance per side for the code and for
* vtune, held at vdd/2 while clamp is high, all scaled by k. The oscillator control is in GHz.
vtune vtune 0 0.3
btune vtank 0 v = v(clamp) > {vdd/2} ? {vdd/2} : v(vtune)
bcode code 0 v = 8 * (v(b3) > {vdd/2}) + 4 * (v(b2) > {vdd/2}) + 2 * (v(b1) > {vdd/2}) + (v(b0) > {vdd/2})
bghz ghz 0 v = 1e-9 * sqrt(1 / ({coil_l} * {k} * ({tank_c} + {unit_c} * v(code) - {tuning_slope} * (v(vtank) - 0.6)))
+ - ({coil_r} / {coil_l}) ^ 2) / (2 * pi)

avco ghz d_vco vco
.model vco d_osc(cntl_array=[1 4] freq_array=[1e9 4e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* DIVIDER
agate [d_vco d_en] d_gated gate
.model gate d_and(rise_delay=1p fall_delay=1p)
adiv d_gated d_div divide
.model divide d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)

.control
set num_threads=1
save b3 b2 b1 b0 en clamp hold done ghz
tran 1n 24u

* cosim result at the end of the run
let last = length(time) - 1
let band = 8 * (b3[last] gt vdd / 2) + 4 * (b2[last] gt vdd / 2) + 2 * (b1[last] gt vdd / 2) + (b0[last] gt vdd / 2)
let finished = done[last] gt vdd / 2
let enabled = en[last] gt vdd / 2
let released = (clamp[last] lt vdd / 2) * (hold[last] lt vdd / 2)

* the law's counts at vtune vdd/2 and the search of puttank/tuning.py on them
let counts = vector(16)
let index = 0
repeat 16
  let counts[index] = 0.2e-6 * sqrt(1 / (coil_l * k * (tank_c + unit_c * index - tuning_slope * (vdd / 2 - 0.6))) - (coil_r / coil_l) ^ 2) / (2 * pi)
  let value = counts[index]
  echo law_count_$&index = $&value
  let index = index + 1
end
let expected = 0
let step = 8
while step ge 1
  if counts[expected + step] gt 500
    let expected = expected + step
  end
  let step = step / 2
end
if counts[expected] gt 500
  let neighbour = expected + 1
else
  let neighbour = expected - 1
end
if neighbour ge 0 & neighbour le 15
  if abs(counts[neighbour] - 500) lt abs(counts[expected] - 500)
    let expected = neighbour
  end
end

let failures = (band ne expected) + (finished eq 0) + (enabled eq 0) + (released eq 0)
echo cosim_band = $&band
echo cosim_expected = $&expected
echo cosim_done = $&finished
echo cosim_failures = $&failures
.endc

.end
