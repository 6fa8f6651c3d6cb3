puttank amplitude: differential peak at the buffer input at both ends of the calibrated window
.include spice/core.spice
.include spice/puttank.spice
.include benches/rig.spice

* code 0 at vtune 0.85 V, the top of the window
Xhigh 0 rig code=0 vt=0.85
* code 15 at vtune 0.35 V, the bottom of the window
Xlow 0 rig code=15 vt=0.35

* a small imbalance starts the oscillation
.ic v(xhigh.xdut.tp)=0.55 v(xhigh.xdut.tn)=0.45 v(xlow.xdut.tp)=0.55 v(xlow.xdut.tn)=0.45
.control
save v(xhigh.xdut.tp) v(xhigh.xdut.tn) v(xlow.xdut.tp) v(xlow.xdut.tn)
tran 4p 30n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tank.txt v(xhigh.xdut.tp) v(xhigh.xdut.tn) v(xlow.xdut.tp) v(xlow.xdut.tn)
.endc
.end
