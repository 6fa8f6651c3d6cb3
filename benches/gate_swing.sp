puttank varactor gate swing: the b3 section's parked gate against vss, code 5, vtune 0.6 V
.include spice/core.spice
.include benches/core_rig.spice

Xr 0 core_rig code=5 vt=0.6

* GATE RESISTOR ALONE
* one 202 um gate resistor as drawn, four 50.5 um segments, to turn the gate's mean shift into a current
Vrt rt1 0 1
Xrt1 rt1 rt2 0 rhigh w=0.5u l=50.5u b=0
Xrt2 rt2 rt3 0 rhigh w=0.5u l=50.5u b=0
Xrt3 rt3 rt4 0 rhigh w=0.5u l=50.5u b=0
Xrt4 rt4 0 0 rhigh w=0.5u l=50.5u b=0

* The tank starts with a 50 mV kick and every gate with its coupling capacitor's settled charge.
* The main gates start where the first run says they settle, as in the oscillator runs. The section
* gates start at their operating point, since the junction that clamps them acts within a few cycles.
.param mean=0.5 bias_gp=0.8 bias_gn=0.8 bias_gp2=0 bias_gn2=0
.ic v(xr.tp)={mean+0.05} v(xr.tn)={mean-0.05}
+ v(xr.xcore.xtuning.gp)={bias_gp+0.05} v(xr.xcore.xtuning.gn)={bias_gn-0.05}
+ v(xr.xcore.xtuning.gp2)={bias_gp2+0.05} v(xr.xcore.xtuning.gn2)={bias_gn2-0.05}

.control
* OPERATING POINT
op
let resistor = 1 / abs(i(vrt))
let mean = (v(xr.tp) + v(xr.tn)) / 2
let dc_gp = v(xr.xcore.xtuning.gp)
let dc_gn = v(xr.xcore.xtuning.gn)
let dc_gp2 = v(xr.xcore.xtuning.gp2)
let dc_section = v(xr.xcore.xtuning.vsection)
alterparam mean = $&mean
alterparam bias_gp = $&dc_gp
alterparam bias_gn = $&dc_gn
alterparam bias_gp2 = $&dc_gp2
alterparam bias_gn2 = $&dc_gp2
set dc_gp = $&dc_gp
set dc_gn = $&dc_gn
set dc_gp2 = $&dc_gp2
set resistor = $&resistor
let resistor_k = resistor / 1000
echo "gate_resistor_kohm = $&resistor_k"
echo "gp2_dc_v = $&dc_gp2"
echo "vsection_dc_v = $&dc_section"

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
* In the extracted view X67 is the bypass NMOS of gp2 (drain gp2, gate clamp, source vsection).
reset
option reltol=1e-3
save xr.tp xr.tn xr.xcore.xtuning.gp xr.xcore.xtuning.gp2 xr.xcore.xtuning.gn2 xr.xcore.xtuning.vsection
save @n.xr.xcore.xtuning.x67.nsg13_lv_nmos[ids] @n.xr.xcore.xtuning.x67.nsg13_lv_nmos[ijd]
tran 4p 26n 0 4p
let diff = v(xr.tp) - v(xr.tn)
let gate = v(xr.xcore.xtuning.gp2)
let channel = @n.xr.xcore.xtuning.x67.nsg13_lv_nmos[ids]
let junction = @n.xr.xcore.xtuning.x67.nsg13_lv_nmos[ijd]
meas tran peak max diff from=16n to=26n
meas tran gp2_min min gate from=16n to=26n
meas tran gp2_max max gate from=16n to=26n
meas tran gp2_mean avg gate from=16n to=26n
meas tran gp2_mean_early avg gate from=10n to=16n
meas tran gn2_min min v(xr.xcore.xtuning.gn2) from=16n to=26n
meas tran gp_min min v(xr.xcore.xtuning.gp) from=16n to=26n
meas tran section_mean avg v(xr.xcore.xtuning.vsection) from=16n to=26n
meas tran channel_max max channel from=16n to=26n
meas tran channel_mean avg channel from=16n to=26n
meas tran junction_low min junction from=16n to=26n
meas tran junction_high max junction from=16n to=26n
meas tran junction_mean avg junction from=16n to=26n
meas tran crossing_a when diff=0 rise=10
meas tran crossing_b when diff=0 rise=30
let frequency_ghz = 20 / (crossing_b - crossing_a) / 1e9
let gp2_shift_mv = (gp2_mean - $dc_gp2) * 1000
let gp2_drift_mv = (gp2_mean - gp2_mean_early) * 1000
let gp2_swing_v = (gp2_max - gp2_min) / 2
let channel_peak_ua = channel_max * 1e6
let channel_mean_na = channel_mean * 1e9
let junction_low_fa = junction_low * 1e15
let junction_high_fa = junction_high * 1e15
let junction_mean_fa = junction_mean * 1e15
let return_na = (gp2_mean - section_mean) / $resistor * 1e9
echo "vdiff_peak_v = $&peak"
echo "frequency_ghz = $&frequency_ghz"
echo "gp_min_v = $&gp_min"
echo "gp2_min_v = $&gp2_min"
echo "gn2_min_v = $&gn2_min"
echo "gp2_swing_v = $&gp2_swing_v"
echo "gp2_shift_mv = $&gp2_shift_mv"
echo "gp2_drift_mv = $&gp2_drift_mv"
echo "bypass_channel_peak_ua = $&channel_peak_ua"
echo "bypass_channel_mean_na = $&channel_mean_na"
echo "bypass_junction_low_fa = $&junction_low_fa"
echo "bypass_junction_high_fa = $&junction_high_fa"
echo "bypass_junction_mean_fa = $&junction_mean_fa"
echo "resistor_return_na = $&return_na"
.endc
.end
