puttank clamp: vtune after 2 us of clamp at either tap, from either rail, with the loop-filter drive released

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* clamp rises at 10 ns with a 100 ps edge through 1 kOhm
Vcl clamp_s 0 pwl(0 0 10n 0 10.1n {vddd})
Rcl clamp_s clamp 1k

* loop filter held, so vtune keeps only its 20 pF; vdd/2 tap, then the 0.3 vdd tap
Rmid mid 0 1k
Rlow low vddd 1k
Xlow clamp mid vlow vdd vddd 0 clamp
Cvl vlow 0 20p
Xhigh clamp mid vhigh vdd vddd 0 clamp
Cvh vhigh 0 20p
Xlow3 clamp low vlow3 vdd vddd 0 clamp
Cvl3 vlow3 0 20p
Xhigh3 clamp low vhigh3 vdd vddd 0 clamp
Cvh3 vhigh3 0 20p

* varactor wells load vtune as in the core; tank and gate bias held at their DC levels
Vtank tank 0 0.5
Vvar vvar 0 0.8
Xtl tank tank vlow vvar 0 vddd clamp tuning
Xth tank tank vhigh vvar 0 vddd clamp tuning
Xtl3 tank tank vlow3 vvar 0 vddd clamp tuning
Xth3 tank tank vhigh3 vvar 0 vddd clamp tuning

* The RF card's charge states hold the step near 6 ps at the default charge tolerance, which made
* this microsecond run take 15 minutes. At 1 pC a 20 ns clamp run at tt read vtune within 0.1 mV of the default.
.option chgtol=1e-12
.ic v(vlow)=0 v(vhigh)={vdd} v(vlow3)=0 v(vhigh3)={vdd}
.control
tran 1n 2.01u
meas tran vl find v(vlow) at=2.01u
meas tran vh find v(vhigh) at=2.01u
meas tran vl3 find v(vlow3) at=2.01u
meas tran vh3 find v(vhigh3) at=2.01u

* ERRORS AGAINST EACH TAP
let half = v(vdd)[0] / 2
let lower = v(vdd)[0] * 0.3
let errors = abs(vector(4))
let errors[0] = abs(vl - half) * 1000
let errors[1] = abs(vh - half) * 1000
let errors[2] = abs(vl3 - lower) * 1000
let errors[3] = abs(vh3 - lower) * 1000
let err_mid = max(errors[0], errors[1])
let err_low = max(errors[2], errors[3])
let err = max(err_mid, err_low)
echo "vtune_from_low_v = $&vl"
echo "vtune_from_high_v = $&vh"
echo "vtune_low_tap_from_low_v = $&vl3"
echo "vtune_low_tap_from_high_v = $&vh3"
echo "error_mv_mid = $&err_mid"
echo "error_mv_low = $&err_low"
echo "error_mv = $&err"
.endc
.end
