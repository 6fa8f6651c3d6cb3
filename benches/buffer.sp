CML output buffer driven from a tank, loaded by the serializer and the divider

.param fin=2.5e9
.param amp=0.3
.param vcm=0.45

* TANK-LIKE DRIVE
* Each side is a parallel tank of the coil (2 nH, 6.28 Ohm) and a capacitor tuned to fin, driven
* through 200 Ohm. The source is scaled so that the tank reaches amp at resonance.
.param lcoil=2n
.param rcoil=6.28
.param rsource=200
.param twopi=6.283185307
.param rparallel={(twopi*fin*lcoil)**2/rcoil}
.param ctank={1/((twopi*fin)**2*lcoil)}
.param asource={amp*(rsource + rparallel)/rparallel}
vcm tankcm 0 {vcm}
vdrvp drvp 0 sin({vcm} {asource} {fin}) ac 1
vdrvn drvn 0 sin({vcm} {-asource} {fin}) ac 1 180
rsrcp drvp tankp {rsource}
rsrcn drvn tankn {rsource}
lcoilp tankp coilp {lcoil}
rcoilp coilp tankcm {rcoil}
ctankp tankp tankcm {ctank}
lcoiln tankn coiln {lcoil}
rcoiln coiln tankcm {rcoil}
ctankn tankn tankcm {ctank}
vinp tankp inp 0
vinn tankn inn 0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vmeas vdd vddbuf 0
iref mirror 0 100u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xsource ibias mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* BUFFER AND LOADS
* The divider starts with en low, where its operating point is defined.
xbuf inp inn outp outn ibias en vddbuf vddd 0 buffer
cserp outp 0 50f
csern outn 0 50f
ven enable 0 pwl(0 0 0.2n 0 0.3n {vddd})
ren enable en 1k
xdiv outp en div vddd 0 divider
cdiv div 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4

let source = @vdrvp[sin]
let fin = source[2]
let tsettle = 10n
let tstop = tsettle + 21.5/fin

* SMALL-SIGNAL INPUT CAPACITANCE
ac lin 1 $&fin $&fin
let yin = i(vinp)/v(inp)
let cin_small_ff = 1e15*imag(yin)/(2*pi*fin)
echo cin_small_ff = $&cin_small_ff

* TRANSIENT
tran 1p $&tstop 0 2p

let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let ibuf = i(vmeas)
meas tran tfirst when vdiff=0 rise=1 td=$&tsettle
meas tran tlast when vdiff=0 rise=21 td=$&tsettle
let period = (tlast - tfirst)/20

meas tran highp max v(outp) from=$&tfirst to=$&tlast
meas tran lowp min v(outp) from=$&tfirst to=$&tlast
meas tran highn max v(outn) from=$&tfirst to=$&tlast
meas tran lown min v(outn) from=$&tfirst to=$&tlast
meas tran highin max v(inp) from=$&tfirst to=$&tlast
meas tran lowin min v(inp) from=$&tfirst to=$&tlast
meas tran cm avg vcm from=$&tfirst to=$&tlast
meas tran current avg ibuf from=$&tfirst to=$&tlast

* DUTY CYCLE
let k = 1
let high = 0
while k <= 20
  meas tran trise when vdiff=0 rise=$&k td=$&tsettle
  meas tran tfall when vdiff=0 fall=1 td=$&trise
  let high = high + tfall - trise
  let k = k + 1
end

* LARGE-SIGNAL INPUT CAPACITANCE
* Fundamental of the input current against that of the input voltage, over the same 20 cycles.
let phase = 2*pi*fin*time
let icos = i(vinp)*cos(phase)
let isin = i(vinp)*sin(phase)
let vcos = v(inp)*cos(phase)
let vsin = v(inp)*sin(phase)
meas tran ic integ icos from=$&tfirst to=$&tlast
meas tran is integ isin from=$&tfirst to=$&tlast
meas tran vc integ vcos from=$&tfirst to=$&tlast
meas tran vs integ vsin from=$&tfirst to=$&tlast
let ylarge_imag = (ic*vs - is*vc)/(vc*vc + vs*vs)
let cin_ff = 1e15*ylarge_imag/(2*pi*fin)

let swing_p_v = highp - lowp
let swing_n_v = highn - lown
let cm_v = cm
let duty_pct = 100*high/(tlast - tfirst)
let current_ma = 1e3*current
let vin_peak_v = (highin - lowin)/2
let fout_ghz = 1e-9/period
echo swing_p_v = $&swing_p_v
echo swing_n_v = $&swing_n_v
echo cm_v = $&cm_v
echo duty_pct = $&duty_pct
echo current_ma = $&current_ma
echo vin_peak_v = $&vin_peak_v
echo cin_ff = $&cin_ff
echo fout_ghz = $&fout_ghz

set wr_singlescale
set wr_vecnames
wrdata buffer_wave.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
