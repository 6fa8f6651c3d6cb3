* tuning varactor C-V sweep at 2.5 GHz, sg13_lv_pmos with source, drain and well tied

.param vbody = 0.6
.param vgb0 = -1.2

* DEVICES UNDER TEST
* C is Im(Y)/omega with Y taken at the gate pin, behind a 1 Ohm source.
Vbody body 0 {vbody}
Rbody body bw 1

Vg013 s013 0 dc {vbody + vgb0} ac 1
Rg013 s013 g013 1
Xv013 bw g013 bw bw sg13_lv_pmos w=20u l=0.13u ng=10

Vg050 s050 0 dc {vbody + vgb0} ac 1
Rg050 s050 g050 1
Xv050 bw g050 bw bw sg13_lv_pmos w=20u l=0.5u ng=10

Vg100 s100 0 dc {vbody + vgb0} ac 1
Rg100 s100 g100 1
Xv100 bw g100 bw bw sg13_lv_pmos w=20u l=1u ng=10


.control
let freq = 2.5e9
let omega = 2*pi*freq
let points = 97
let step = 0.025
let vgb = vector(points)
let c013 = vector(points)
let c050 = vector(points)
let c100 = vector(points)

* SWEEP
let index = 0
while index < points
  let bias = -1.2 + step*index
  let gate = 0.6 + bias
  alter vg013 dc = gate
  alter vg050 dc = gate
  alter vg100 dc = gate
  ac lin 1 2.5e9 2.5e9
  let vgb[index] = bias
  let c013[index] = imag(-i(vg013)/v(g013))/omega*1e15
  let c050[index] = imag(-i(vg050)/v(g050))/omega*1e15
  let c100[index] = imag(-i(vg100)/v(g100))/omega*1e15
  destroy
  let index = index + 1
end

* FIGURES
* The flat band is read as the steepest point of the accumulation side (Vgb above 0).
* Slopes are central differences over 50 mV.
let lengths = 3
let which = 0
while which < lengths
  if which = 0
    let c = c013
  end
  if which = 1
    let c = c050
  end
  if which = 2
    let c = c100
  end

  let cmin = c[0]
  let vmin = vgb[0]
  let smax = 0
  let vfb = 0
  let index = 1
  while index < points - 1
    if c[index] < cmin
      let cmin = c[index]
      let vmin = vgb[index]
    end
    let slope = (c[index+1] - c[index-1])/(2*step)
    if vgb[index] > 0
      if slope > smax
        let smax = slope
        let vfb = vgb[index]
      end
    end
    let index = index + 1
  end

  * Point k sits at Vgb = -1.2 + 0.025 k, so 0 V is point 48, 0.25 V is 58 and 0.45 V is 66
  let cinv = c[0]
  let cacc = c[points-1]
  let c000 = c[48]
  let c025 = c[58]
  let c045 = c[66]
  let s000 = (c[49] - c[47])/(2*step)
  let s045 = (c[67] - c[65])/(2*step)
  let sratio = s045/s000

  if which = 0
    echo "cinv_ff_l0p13 = $&cinv"
    echo "cacc_ff_l0p13 = $&cacc"
    echo "cmin_ff_l0p13 = $&cmin"
    echo "vgb_cmin_l0p13 = $&vmin"
    echo "vfb_l0p13 = $&vfb"
    echo "c_ff_vgb0p00_l0p13 = $&c000"
    echo "c_ff_vgb0p25_l0p13 = $&c025"
    echo "c_ff_vgb0p45_l0p13 = $&c045"
    echo "slope_ff_per_v_vgb0p00_l0p13 = $&s000"
    echo "slope_ff_per_v_vgb0p45_l0p13 = $&s045"
    echo "slope_ratio_l0p13 = $&sratio"
  end
  if which = 1
    echo "cinv_ff_l0p50 = $&cinv"
    echo "cacc_ff_l0p50 = $&cacc"
    echo "cmin_ff_l0p50 = $&cmin"
    echo "vgb_cmin_l0p50 = $&vmin"
    echo "vfb_l0p50 = $&vfb"
    echo "c_ff_vgb0p00_l0p50 = $&c000"
    echo "c_ff_vgb0p25_l0p50 = $&c025"
    echo "c_ff_vgb0p45_l0p50 = $&c045"
    echo "slope_ff_per_v_vgb0p00_l0p50 = $&s000"
    echo "slope_ff_per_v_vgb0p45_l0p50 = $&s045"
    echo "slope_ratio_l0p50 = $&sratio"
  end
  if which = 2
    echo "cinv_ff_l1p00 = $&cinv"
    echo "cacc_ff_l1p00 = $&cacc"
    echo "cmin_ff_l1p00 = $&cmin"
    echo "vgb_cmin_l1p00 = $&vmin"
    echo "vfb_l1p00 = $&vfb"
    echo "c_ff_vgb0p00_l1p00 = $&c000"
    echo "c_ff_vgb0p25_l1p00 = $&c025"
    echo "c_ff_vgb0p45_l1p00 = $&c045"
    echo "slope_ff_per_v_vgb0p00_l1p00 = $&s000"
    echo "slope_ff_per_v_vgb0p45_l1p00 = $&s045"
    echo "slope_ratio_l1p00 = $&sratio"
  end
  let which = which + 1
end
.endc

.end
