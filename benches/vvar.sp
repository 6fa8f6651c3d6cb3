* varactor gate bias against the varactor's own flat band, and its supply and pin levels

* BIAS AT VDD AND VDD + 50 MV
Vdd vdd 0 {vdd}
Vup vup 0 {vdd + 0.05}
Iref vdd iref 100u
Iup vup irefup 100u
Ven en 0 {vddd}
Vcl clamp 0 0
* TRIM
* middle code 8 unless stepped below
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vddd}
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd 0 bias
Xup irefup en clamp t0 t1 t2 t3 vtgup vbpup vvarup ibufup vup 0 bias

* FLAT BAND
* one varactor instance of the tuning cell, well at 0.6 V, gate driven through 1 Ohm
Vwell well 0 0.6
Vg gs 0 dc 0 ac 1
Rg gs g 1
Xv 0 g 0 well sg13_lv_pmos w=8u l=1u ng=1 rfmode=1

.control
* The flat band is the steepest point of C against Vgb from -0.2 to 1.2 V, in 5 mV steps.
let omega = 2*pi*2.5e9
let points = 281
let cap = vector(points)
let index = 0
while index < points
  alter vg dc = 0.4 + 0.005*index
  ac lin 1 2.5e9 2.5e9
  let cap[index] = imag(-i(vg)/v(g))/omega*1e15
  destroy
  let index = index + 1
end
let smax = 0
let flat = 0
let index = 2
while index < points - 2
  let slope = (cap[index+2] - cap[index-2])/0.02
  if slope > smax
    let smax = slope
    let flat = -0.2 + 0.005*index
  end
  let index = index + 1
end

op
let level = v(vvar)
let pin = v(iref)
let push = (v(vvarup) - v(vvar))/0.05*1000
echo "vvar_v = $&level"
echo "iref_pin_v = $&pin"
echo "vvar_mv_per_v = $&push"
let offset = (level - flat)*1000
echo "flat_band_v = $&flat"
echo "vvar_above_flat_band_mv = $&offset"

* TRIM STEPS
* the corners hold vddd at vdd
let high = v(vdd)
let code = 0
foreach tag 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vt0 dc = high * (code % 2)
  alter vt1 dc = high * (floor(code / 2) % 2)
  alter vt2 dc = high * (floor(code / 4) % 2)
  alter vt3 dc = high * (floor(code / 8) % 2)
  op
  let level = v(vvar)
  let push = (v(vvarup) - v(vvar))/0.05*1000
  echo "vvar_v_t$tag = $&level"
  echo "vvar_mv_per_v_t$tag = $&push"
  destroy
  let code = code + 1
end
.endc
.end
