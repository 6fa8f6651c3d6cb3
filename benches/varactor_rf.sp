* single-finger varactor instances on the kit's RF card, C and Q at 2.5 GHz against Vgb

.param vbody = 0.6

* DEVICES UNDER TEST
* Source and drain on ground and the well on vbody, as in the tuning cell. Each gate is driven
* through 1 Ohm and Y is read at the gate pin.
Vbody body 0 {vbody}
Vg1 s1 0 dc 0 ac 1
Rg1 s1 g1 1
Xv1 0 g1 0 body sg13_lv_pmos w=4u l=1u ng=1 rfmode=1
Vg2 s2 0 dc 0 ac 1
Rg2 s2 g2 1
Xv2 0 g2 0 body sg13_lv_pmos w=8u l=1u ng=1 rfmode=1
Vg3 s3 0 dc 0 ac 1
Rg3 s3 g3 1
Xv3 0 g3 0 body sg13_lv_pmos w=12u l=1u ng=1 rfmode=1
Vg4 s4 0 dc 0 ac 1
Rg4 s4 g4 1
Xv4 0 g4 0 body sg13_lv_pmos w=16u l=1u ng=1 rfmode=1
Vg5 s5 0 dc 0 ac 1
Rg5 s5 g5 1
Xv5 0 g5 0 body sg13_lv_pmos w=24u l=1u ng=1 rfmode=1
Vg6 s6 0 dc 0 ac 1
Rg6 s6 g6 1
Xv6 0 g6 0 body sg13_lv_pmos w=8u l=1.5u ng=1 rfmode=1
Vg7 s7 0 dc 0 ac 1
Rg7 s7 g7 1
Xv7 0 g7 0 body sg13_lv_pmos w=8u l=1u ng=1

.control
let omega = 2*pi*2.5e9
let points = 65
let step = 0.025
let devices = 7
let cap = vector(points*devices)
let qual = vector(points*devices)

* SWEEP
* Vgb runs from -0.4 to 1.2 V.
let index = 0
while index < points
  let gate = 0.6 - 0.4 + step*index
  alter vg1 dc = gate
  alter vg2 dc = gate
  alter vg3 dc = gate
  alter vg4 dc = gate
  alter vg5 dc = gate
  alter vg6 dc = gate
  alter vg7 dc = gate
  ac lin 1 2.5e9 2.5e9
  let y1 = -i(vg1)/v(g1)
  let y2 = -i(vg2)/v(g2)
  let y3 = -i(vg3)/v(g3)
  let y4 = -i(vg4)/v(g4)
  let y5 = -i(vg5)/v(g5)
  let y6 = -i(vg6)/v(g6)
  let y7 = -i(vg7)/v(g7)
  let cap[index] = imag(y1)/omega*1e15
  let cap[index + points] = imag(y2)/omega*1e15
  let cap[index + 2*points] = imag(y3)/omega*1e15
  let cap[index + 3*points] = imag(y4)/omega*1e15
  let cap[index + 4*points] = imag(y5)/omega*1e15
  let cap[index + 5*points] = imag(y6)/omega*1e15
  let cap[index + 6*points] = imag(y7)/omega*1e15
  let qual[index] = imag(y1)/real(y1)
  let qual[index + points] = imag(y2)/real(y2)
  let qual[index + 2*points] = imag(y3)/real(y3)
  let qual[index + 3*points] = imag(y4)/real(y4)
  let qual[index + 4*points] = imag(y5)/real(y5)
  let qual[index + 5*points] = imag(y6)/real(y6)
  let qual[index + 6*points] = imag(y7)/real(y7)
  destroy
  let index = index + 1
end

* FIGURES
* Point k sits at Vgb = -0.4 + 0.025 k, so 0 V is point 16, 0.25 V is 26 and 0.45 V is 34.
* The flat band is the steepest point above Vgb 0, slopes central over 50 mV.
let which = 0
foreach tag d1 d2 d3 d4 d5 d6 d7
  let base = which*points
  let smax = 0
  let vfb = 0
  let index = 17
  while index < points - 1
    let slope = (cap[base+index+1] - cap[base+index-1])/(2*step)
    if slope > smax
      let smax = slope
      let vfb = -0.4 + step*index
    end
    let index = index + 1
  end
  let c000 = cap[base+16]
  let c025 = cap[base+26]
  let c045 = cap[base+34]
  let q000 = qual[base+16]
  let q025 = qual[base+26]
  let q045 = qual[base+34]
  let s000 = (cap[base+17] - cap[base+15])/(2*step)
  let s045 = (cap[base+35] - cap[base+33])/(2*step)
  let sratio = s045/s000
  echo "c_ff_vgb0p00_$tag = $&c000"
  echo "c_ff_vgb0p25_$tag = $&c025"
  echo "c_ff_vgb0p45_$tag = $&c045"
  echo "q_vgb0p00_$tag = $&q000"
  echo "q_vgb0p25_$tag = $&q025"
  echo "q_vgb0p45_$tag = $&q045"
  echo "vfb_$tag = $&vfb"
  echo "slope_ratio_$tag = $&sratio"
  let which = which + 1
end
.endc

.end
