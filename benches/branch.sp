* tuning branch admittance at 2.5 GHz against vtune

.param vcm = 0.45

* TANK DRIVE
* Y is taken at the pins, so the 25 Ohm source resistance does not enter the result.
Vtp drivep 0 dc {vcm} ac 0.5
Rtp drivep tp 25
Vtn driven 0 dc {vcm} ac 0.5 180
Rtn driven tn 25

* BIAS AND CONTROL
* vvar from the bias block, enabled and not clamped
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vddd}
Vcl clamp 0 0
* middle trim code 8
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vddd}
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd 0 bias
Vddd vddd 0 {vddd}
Vtune vtunesrc 0 dc 0
Rtune vtunesrc vtune 1k
Ctune vtune 0 10p

Xdut tp tn vtune vvar 0 vddd clamp tuning


.control
let omega = 2*pi*2.5e9
let points = 25
let cap_p = vector(points)
let cap_n = vector(points)
let loss_p = vector(points)
let loss_n = vector(points)

* SWEEP
let index = 0
foreach tag 0p00 0p05 0p10 0p15 0p20 0p25 0p30 0p35 0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80 0p85 0p90 0p95 1p00 1p05 1p10 1p15 1p20
  let level = 0.05*index
  alter vtune dc = level
  ac lin 1 2.5e9 2.5e9
  let admit_p = -i(vtp)/v(tp)
  let admit_n = -i(vtn)/v(tn)
  let cap_p[index] = imag(admit_p)/omega*1e15
  let cap_n[index] = imag(admit_n)/omega*1e15
  let loss_p[index] = real(admit_p)*1e6
  let loss_n[index] = real(admit_n)*1e6
  let cside = cap_p[index]
  let gside = loss_p[index]
  echo "c_ff_vt$tag = $&cside"
  echo "g_us_vt$tag = $&gside"
  destroy
  let index = index + 1
end

* FIGURES
* Slopes are over each 50 mV step from 0.40 to 0.85 V (indices 8 to 17), signed so that a falling C is positive.
let smin = 1e9
let smax = -1e9
let index = 8
while index < 17
  let slope = (cap_p[index] - cap_p[index+1])/0.05
  if slope < smin
    let smin = slope
  end
  if slope > smax
    let smax = slope
  end
  let index = index + 1
end
let sratio = smax/smin
let s040 = (cap_p[7] - cap_p[9])/0.1
let s060 = (cap_p[11] - cap_p[13])/0.1
let s080 = (cap_p[15] - cap_p[17])/0.1
let q060 = cap_p[12]*1e-15*omega/(loss_p[12]*1e-6)
let sidediff = vecmax(abs(cap_p - cap_n))
echo "slope_min_ff_per_v = $&smin"
echo "slope_max_ff_per_v = $&smax"
echo "slope_ratio = $&sratio"
echo "slope_ff_per_v_vt0p40 = $&s040"
echo "slope_ff_per_v_vt0p60 = $&s060"
echo "slope_ff_per_v_vt0p80 = $&s080"
echo "q_vt0p60 = $&q060"
echo "side_difference_ff = $&sidediff"

* GATE BIAS
alter vtune dc = 0.6
op
let gate = v(xdut.gp)
let level = v(vvar)
echo "vgate_vt0p60 = $&gate"
echo "vvar_v = $&level"

* GATE NOISE
* Check this against 4kT/R over (2 pi f C) with C = Cc + Cv, since a resistor card that makes no
* noise in .noise would leave it near zero.
noise v(xdut.gp) vtp dec 1 1meg 1meg
setplot noise1
let gate_noise = onoise_spectrum*1e9
echo "gate_noise_nv_rthz_1mhz = $&gate_noise"
.endc

.end
