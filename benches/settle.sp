puttank bias settling: tail current and varactor bias 2 us after en and clamp rise together
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* en and clamp rise at 10 ns with 100 ps edges through 1 kOhm
Ven en_s 0 pwl(0 0 10n 0 10.1n {vddd})
Ren en_s en 1k
Rcl en_s clamp 1k

* the trim steps from code 0 to 15 with en, the largest step that calibration can make
Rt0 en_s t0 1k
Rt1 en_s t1 1k
Rt2 en_s t2 1k
Rt3 en_s t3 1k
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd 0 bias

* loads: the pair held at its tank common mode, the varactors and the buffer's reference input
Vtank tank 0 0.5
Vddp vddp 0 {vdd}
Xpair tank tank vtg vbp vddp 0 pair
Vtune vtune 0 0.6
Vddd vddd 0 {vddd}
Xtuning tank tank vtune vvar 0 vddd clamp tuning
Xbuf tank tank outp outn ibuf en vdd vddd 0 buffer

* The RF card's charge states hold the step near 6 ps at the default charge tolerance, which made
* this microsecond run take 15 minutes. At 1 pC a 20 ns clamp run at tt read vtune within 0.1 mV of the default.
.option chgtol=1e-12
.control
tran 2n 6.01u
meas tran itail_wait find i(vddp) at=2.01u
meas tran itail_final find i(vddp) at=6.01u
meas tran vvar_wait find v(vvar) at=2.01u
meas tran vvar_final find v(vvar) at=6.01u
meas tran gate_wait find v(xtuning.gp) at=2.01u
meas tran gate_final find v(xtuning.gp) at=6.01u
let tail_error_pct = abs(itail_wait / itail_final - 1) * 100
let vvar_error_mv = abs(vvar_wait - vvar_final) * 1000
let gate_error_mv = abs(gate_wait - gate_final) * 1000
let itail_ma = abs(itail_final) * 1000
echo "tail_error_pct = $&tail_error_pct"
echo "vvar_error_mv = $&vvar_error_mv"
echo "gate_error_mv = $&gate_error_mv"
echo "itail_ma = $&itail_ma"
.endc
.end
