* small-signal tank frequency against band code and vtune, and the local Kvco near 2.5 GHz

.include spice/core.spice
.include benches/probe.spice

Xp 0 probe code=0 vt=0

.csparam hi = {vddd}
.control
* AC reads up to 1.6% above the transient at code 0 and 0.3% below it at code 15 (amplitude
* bench against this deck at tt), so the code is the one nearest 2.52 GHz
let target = 2.52e9
let freq = vector(48)
let best = 1e12
let pick = 0

* CODES AT VTUNE 0.35, 0.6 AND 0.85 V
let row = 0
foreach mv 350 600 850
  alter v.xp.vvt dc = $mv / 1000
  let code = 0
  while code < 16
    alter v.xp.vb0 dc = hi * (code % 2)
    alter v.xp.vb1 dc = hi * (floor(code / 2) % 2)
    alter v.xp.vb2 dc = hi * (floor(code / 4) % 2)
    alter v.xp.vb3 dc = hi * (floor(code / 8) % 2)
    ac lin 801 1.8g 3.4g
    let yall = (i(v.xp.vnb) - i(v.xp.vpb)) / (v(xp.tp) - v(xp.tn))
    let imall = imag(yall)
    meas ac f0 when imall=0 cross=1
    let freq[row*16 + code] = f0
    if $mv = 600
      if abs(f0 - target) < best
        let best = abs(f0 - target)
        let pick = code
      end
    end
    destroy
    let code = code + 1
  end
  let row = row + 1
end

* MONOTONIC IN THE CODE
* the smallest fall of frequency from one code to the next, at each vtune
let row = 0
foreach mv 350 600 850
  let fall = 1e12
  let code = 0
  while code < 15
    let step = freq[row*16 + code] - freq[row*16 + code + 1]
    if step < fall
      let fall = step
    end
    let code = code + 1
  end
  let fall_mhz = fall / 1e6
  echo "code_step_min_mhz_v$mv = $&fall_mhz"
  let row = row + 1
end
echo "code = $&pick"

* VTUNE SWEEP AT THE PICKED CODE
alter v.xp.vb0 dc = hi * (pick % 2)
alter v.xp.vb1 dc = hi * (floor(pick / 2) % 2)
alter v.xp.vb2 dc = hi * (floor(pick / 4) % 2)
alter v.xp.vb3 dc = hi * (floor(pick / 8) % 2)
let sweep = vector(5)
let index = 0
foreach mv 400 500 600 700 800
  alter v.xp.vvt dc = $mv / 1000
  ac lin 801 1.8g 3.4g
  let yall = (i(v.xp.vnb) - i(v.xp.vpb)) / (v(xp.tp) - v(xp.tn))
  let imall = imag(yall)
  meas ac f0 when imall=0 cross=1
  let sweep[index] = f0
  echo "frequency_hz_v$mv = $&f0"
  destroy
  let index = index + 1
end
let kmin = 1e12
let kmax = 0
let index = 0
while index < 4
  let slope = (sweep[index+1] - sweep[index]) / 0.1 / 1e6
  if slope < kmin
    let kmin = slope
  end
  if slope > kmax
    let kmax = slope
  end
  let index = index + 1
end
let kratio = kmax / kmin
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"
echo "kvco_ratio = $&kratio"
.endc
.end
