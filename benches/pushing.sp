puttank supply pushing: frequency at vdd and at vdd + 50 mV
.include spice/core.spice
.include spice/puttank.spice
.include benches/rig.spice

Xnominal 0 rig code=7 vt=0.6
Xraised 0 rig code=7 vt=0.6 dvdd=0.05

.ic v(xnominal.xdut.tp)=0.55 v(xnominal.xdut.tn)=0.45 v(xraised.xdut.tp)=0.55 v(xraised.xdut.tn)=0.45
.control
save v(xnominal.xdut.tp) v(xnominal.xdut.tn) v(xraised.xdut.tp) v(xraised.xdut.tn)
tran 4p 30n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tank.txt v(xnominal.xdut.tp) v(xnominal.xdut.tn) v(xraised.xdut.tp) v(xraised.xdut.tn)
.endc
.end
