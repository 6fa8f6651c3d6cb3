puttank whole macro: both ends of the tuning range through the divider, power, and the idle state
.include spice/core.spice
.include spice/puttank.spice
.include benches/rig.spice

* code 0 at vtune 1.2 V, the top of the range
Xhigh 0 rig code=0 vt=1.2
* code 15 at vtune 0 V, the bottom of the range
Xlow 0 rig code=15 vt=0
* en low: leakage only, div static
Xidle 0 rig code=7 vt=0.6 enable=0

.ic v(xhigh.xdut.tp)=0.55 v(xhigh.xdut.tn)=0.45 v(xlow.xdut.tp)=0.55 v(xlow.xdut.tn)=0.45
.control
save v(xhigh.outp) v(xhigh.outn) v(xhigh.div) v(xlow.outp) v(xlow.outn) v(xlow.div) v(xidle.div)
+ i(v.xhigh.vsup) i(v.xhigh.vsupd) v(xhigh.iref) i(v.xlow.vsup) i(v.xlow.vsupd) v(xlow.iref)
+ i(v.xidle.vsup) i(v.xidle.vsupd)
tran 5p 180n 0 5p
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(xhigh.outp) v(xhigh.outn) v(xhigh.div) v(xlow.outp) v(xlow.outn) v(xlow.div) v(xidle.div)
+ i(v.xhigh.vsup) i(v.xhigh.vsupd) v(xhigh.iref) i(v.xlow.vsup) i(v.xlow.vsupd) v(xlow.iref)
+ i(v.xidle.vsup) i(v.xidle.vsupd)
.endc
.end
