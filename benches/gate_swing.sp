puttank varactor gate swing: the lowest point of each gate node, code 5, vtune 0.6 V
.include spice/core.spice
.include benches/core_rig.spice

Xr 0 core_rig code=5 vt=0.6

* The tank starts with a 50 mV kick and each gate with its coupling capacitor's settled charge,
* where the first run says it settles, as in the oscillator runs.
.param mean=0.5 bias_gp=0.8 bias_gn=0.8
.ic v(xr.tp)={mean+0.05} v(xr.tn)={mean-0.05}
+ v(xr.xcore.xtuning.gp)={bias_gp+0.05} v(xr.xcore.xtuning.gn)={bias_gn-0.05}

.control
* OPERATING POINT
op
let mean = (v(xr.tp) + v(xr.tn)) / 2
let dc_gp = v(xr.xcore.xtuning.gp)
let dc_gn = v(xr.xcore.xtuning.gn)
alterparam mean = $&mean
alterparam bias_gp = $&dc_gp
alterparam bias_gn = $&dc_gn
set dc_gp = $&dc_gp
set dc_gn = $&dc_gn
echo "gp_dc_v = $&dc_gp"

* FIRST RUN
reset
option reltol=1e-3
save xr.xcore.xtuning.gp xr.xcore.xtuning.gn
tran 8p 6n 0 8p
meas tran shift_gp avg v(xr.xcore.xtuning.gp) from=3n to=6n
meas tran shift_gn avg v(xr.xcore.xtuning.gn) from=3n to=6n
let start_gp = 2 * $dc_gp - shift_gp
let start_gn = 2 * $dc_gn - shift_gn
alterparam bias_gp = $&start_gp
alterparam bias_gn = $&start_gn

* MEASURED RUN
reset
option reltol=1e-3
save xr.tp xr.tn xr.xcore.xtuning.gp xr.xcore.xtuning.gn
tran 4p 26n 0 4p
let diff = v(xr.tp) - v(xr.tn)
meas tran peak max diff from=16n to=26n
meas tran gp_min min v(xr.xcore.xtuning.gp) from=16n to=26n
meas tran gn_min min v(xr.xcore.xtuning.gn) from=16n to=26n
meas tran gp_max max v(xr.xcore.xtuning.gp) from=16n to=26n
meas tran crossing_a when diff=0 rise=10
meas tran crossing_b when diff=0 rise=30
let frequency_ghz = 20 / (crossing_b - crossing_a) / 1e9
let gp_swing_v = (gp_max - gp_min) / 2
echo "vdiff_peak_v = $&peak"
echo "frequency_ghz = $&frequency_ghz"
echo "gp_min_v = $&gp_min"
echo "gn_min_v = $&gn_min"
echo "gp_swing_v = $&gp_swing_v"
.endc
.end
