puttank clamp: vtune after 2 us of clamp, from either rail, with the loop-filter drive released

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* clamp rises at 10 ns with a 100 ps edge through 1 kOhm
Vcl clamp_s 0 pwl(0 0 10n 0 10.1n {vddd})
Rcl clamp_s clamp 1k

* loop filter held, so vtune keeps only its 20 pF
Xlow clamp vlow vdd vddd 0 clamp
Cvl vlow 0 20p
Xhigh clamp vhigh vdd vddd 0 clamp
Cvh vhigh 0 20p

* varactor wells load vtune as in the core; tank and gate bias held at their DC levels
Vtank tank 0 0.5
Vvar vvar 0 0.8
Xtl tank tank vlow vvar 0 vddd clamp tuning
Xth tank tank vhigh vvar 0 vddd clamp tuning

* The RF card's charge states hold the step near 6 ps at the default charge tolerance, which made
* this microsecond run take 15 minutes. At 1 pC a 20 ns clamp run at tt read vtune within 0.1 mV of the default.
.option chgtol=1e-12
.ic v(vlow)=0 v(vhigh)={vdd}
.control
tran 1n 2.01u
meas tran vl find v(vlow) at=2.01u
meas tran vh find v(vhigh) at=2.01u
let half = v(vdd)[0] / 2
let err_low = abs(vl - half) * 1000
let err_high = abs(vh - half) * 1000
let err = err_low
if err_high > err_low
  let err = err_high
end
echo "vtune_from_low_v = $&vl"
echo "vtune_from_high_v = $&vh"
echo "error_mv = $&err"
.endc
.end
