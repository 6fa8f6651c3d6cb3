puttank idle: supply current and divider output with en low
.include spice/core.spice
.include spice/puttank.spice
.include benches/rig.spice

Xidle 0 rig code=7 vt=0.6 enable=0

.control
save v(xidle.div) i(v.xidle.vsup) i(v.xidle.vsupd)
tran 10p 40n 0 10p
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(xidle.div) i(v.xidle.vsup) i(v.xidle.vsupd)
.endc
.end
