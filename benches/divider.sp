TSPC divide-by-16 clocked from a tank through the CML buffer

.param fin=2.5e9
.param amp=0.3
.param vcm=0.45
.param ten=0.2n
.param tidle=1

* TANK-LIKE DRIVE
* As in the buffer testbench, with the source switched off over 1 ns after tidle.
.param lcoil=2n
.param rcoil=6.28
.param rsource=200
.param twopi=6.283185307
.param rparallel={(twopi*fin*lcoil)**2/rcoil}
.param ctank={1/((twopi*fin)**2*lcoil)}
.param asource={amp*(rsource + rparallel)/rparallel}
vcarrier carrier 0 sin(0 1 {fin})
venvelope envelope 0 pwl(0 1 {tidle} 1 {tidle + 1n} 0)
bdrvp drvp 0 v = {vcm} + {asource}*v(envelope)*v(carrier)
bdrvn drvn 0 v = {vcm} - {asource}*v(envelope)*v(carrier)
vcm tankcm 0 {vcm}
rsrcp drvp inp {rsource}
rsrcn drvn inn {rsource}
lcoilp inp coilp {lcoil}
rcoilp coilp tankcm {rcoil}
ctankp inp tankcm {ctank}
lcoiln inn coiln {lcoil}
rcoiln coiln tankcm {rcoil}
ctankn inn tankcm {ctank}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vmeas vddd vddddiv 0
iref mirror 0 100u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xsource ibias mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* BUFFER AND LOADS
xbuf inp inn outp outn ibias en vdd vddd 0 buffer
cserp outp 0 50f
csern outn 0 50f

* DIVIDER
* The divider powers up with en low, where every node is driven. With en high the operating
* point of the dynamic stages fails to converge at ss_cold.
ven enable 0 pwl(0 0 {ten} 0 {ten + 0.1n} {vddd} {tidle} {vddd} {tidle + 0.1n} 0)
ren enable en 1k
xdiv outp en div vddddiv 0 divider
cdiv div 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4

let carrier = @vcarrier[sin]
let fin = carrier[2]
let tsettle = 20n
let tstop = tsettle + 5.5*16/fin
let tidle = 8n
let tcount = tidle + 8n
let tend = tcount + 10n

* RUN 1 DIVIDING
tran 1p $&tstop 0 5p

let half = vddd[0]/2
let ratio_min = 100
let ratio_max = 0
meas tran tfirst when v(div)=$&half rise=1 td=$&tsettle
let tprev = tfirst
let k = 2
while k <= 5
  meas tran tedge when v(div)=$&half rise=$&k td=$&tsettle
  let ratio_k = fin*(tedge - tprev)
  if ratio_k < ratio_min
    let ratio_min = ratio_k
  end
  if ratio_k > ratio_max
    let ratio_max = ratio_k
  end
  let tprev = tedge
  let k = k + 1
end
let ratio = fin*(tedge - tfirst)/4
let idiv = i(vmeas)
meas tran current avg idiv from=$&tfirst to=$&tedge
let current_ma = 1e3*current
echo ratio = $&ratio
echo ratio_min = $&ratio_min
echo ratio_max = $&ratio_max
echo current_ma = $&current_ma

set wr_singlescale
set wr_vecnames
wrdata divider_wave.txt v(outp) v(xdiv.x) v(xdiv.clk) v(xdiv.q1) v(div)

* RUN 2 EN LOW
* en falls and the drive stops at tidle, then the supply current and the edges at div are read.
alterparam tidle=$&tidle
reset
tran 1p $&tend 0 5p
let idiv = i(vmeas)
meas tran idle avg idiv from=$&tcount to=$&tend
let idle_ua = 1e6*idle
let high = v(div) gt vddd[0]/2
let late = time gt tcount
let last = length(time) - 1
let before = last - 1
let now = high[1,$&last]
let prior = high[0,$&before]
let window = late[1,$&last]
let moves = abs(now - prior)*window
let idle_toggles = mean(moves)*length(moves)
echo idle_ua = $&idle_ua
echo idle_toggles = $&idle_toggles
wrdata divider_idle_wave.txt v(xdiv.x) v(xdiv.clk) v(div) idiv
.endc

.end
