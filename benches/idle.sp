puttank idle: supply current and divider output with en low
.include spice/core.spice
.include spice/puttank.spice
.include benches/rig.spice

Xidle 0 rig code=7 vt=0.6 enable=0

* With every bias off, the RF card's charge states held the step near zero at ss_cold, and 40 ns did not
* finish in 30 minutes at the default charge tolerance, as for the settle and clamp benches.
.option chgtol=1e-12
.control
save v(xidle.div) i(v.xidle.vsup) i(v.xidle.vsupd)
tran 10p 40n 0 10p
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(xidle.div) i(v.xidle.vsup) i(v.xidle.vsupd)
.endc
.end
