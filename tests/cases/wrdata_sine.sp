Differential 1 GHz sine through an RC load, written by wrdata
* Made by: cd tests/cases && ngspice -b wrdata_sine.sp
.subckt load inp inn
rp inp tp 50
rn inn tn 50
cp tp 0 100f
cn tn 0 100f
.ends

xdut p n load
vp p 0 sin(0.6 0.3 1g)
vn n 0 sin(0.6 -0.3 1g)

.control
set num_threads=1
tran 25p 22.2n 0 25p
set wr_singlescale
set wr_vecnames
wrdata wrdata_sine.txt v(xdut.tp) v(xdut.tn)
.endc
.end
