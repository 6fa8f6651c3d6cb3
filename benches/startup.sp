puttank start-up: negative conductance of the pair over tank loss at f0
.include spice/core.spice
.include spice/bias.spice
.include spice/buffer.spice
.include spice/coil.spice
.include benches/probe.spice

Xp 0 probe code=0 vt=0

.csparam hi = {vddd}
.control
let worst = 1e9
let fworst = 0

* TRIM STATES
* both ends of the trim as well as the middle, since a stored trim can come back at enable
foreach trim 0 8 15
  alter v.xp.vt0 dc = hi * ($trim % 2)
  alter v.xp.vt1 dc = hi * (floor($trim / 2) % 2)
  alter v.xp.vt2 dc = hi * (floor($trim / 4) % 2)
  alter v.xp.vt3 dc = hi * (floor($trim / 8) % 2)
  let trimworst = 1e9
  foreach code 0 15
    foreach mv 0 1200
      let bits = hi * $code / 15
      let v = $mv / 1000
      alter v.xp.vb0 dc = bits
      alter v.xp.vb1 dc = bits
      alter v.xp.vb2 dc = bits
      alter v.xp.vb3 dc = bits
      alter v.xp.vvt dc = v
      ac lin 1601 1.8g 3.4g
      let ypair = (i(v.xp.vna) - i(v.xp.vpa)) / (v(xp.tpa) - v(xp.tna))
      let yall = (i(v.xp.vnb) - i(v.xp.vpb)) / (v(xp.tp) - v(xp.tn))
      let imall = imag(yall)
      let gpair = real(ypair)
      let gtank = real(yall - ypair)
      meas ac f0 when imall=0 cross=1
      meas ac gpr find gpair at=f0
      meas ac gtk find gtank at=f0
      let sf = (0 - gpr) / gtk
      let gtk_ms = gtk * 1000
      echo "f0_hz_c{$code}_v{$mv}_t{$trim} = $&f0"
      echo "gtank_ms_c{$code}_v{$mv}_t{$trim} = $&gtk_ms"
      echo "safety_factor_c{$code}_v{$mv}_t{$trim} = $&sf"
      if sf < trimworst
        let trimworst = sf
      end
      if sf < worst
        let worst = sf
        let fworst = f0
      end
    end
  end
  echo "safety_factor_t{$trim} = $&trimworst"
end
echo "safety_factor = $&worst"
echo "f0_worst_hz = $&fworst"

* f0 at code 15 and vtune 0.35 V, for the transient of the amplitude bench, at the middle trim
alter v.xp.vt0 dc = 0
alter v.xp.vt1 dc = 0
alter v.xp.vt2 dc = 0
alter v.xp.vt3 dc = hi
alter v.xp.vvt dc = 0.35
ac lin 1601 1.8g 3.4g
let imall = imag((i(v.xp.vnb) - i(v.xp.vpb)) / (v(xp.tp) - v(xp.tn)))
meas ac f0_c15 when imall=0 cross=1
echo "f0_hz_c15_v350 = $&f0_c15"

* TAIL FROM THE OPERATING POINT
* The first step of a 200 ns transient failed on one mismatch sample with the pair on the RF card, so the
* tail is read from the same operating point that the AC runs use.
op
let itail = i(v.xp.vsupa)
let vtail = v(xp.xpa.vt)
let vsupply = v(xp.vdda)
let itail_ma = (0 - itail) * 1000
let vsd = vsupply - vtail
echo "itail_ma = $&itail_ma"
echo "tail_vsd_v = $&vsd"
.endc
.end
