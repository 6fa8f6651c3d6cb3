.subckt puttank vdd vddd vss iref vtune en clamp level b0 b1 b2 b3 t0 t1 t2 t3 outp outn div
Xcore tp tn vtg vbp vtune vvar b0 b1 b2 b3 clamp vdd vddd vss core
* centre tap left open: the NMOS half sets the tank common mode
Xcoil tp tn ct coil
Xbias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd vss bias
Xbuffer tp tn outp outn ibuf en vdd vddd vss buffer
Xdivider outp en div vddd vss divider
Xclamp clamp level vtune vdd vddd vss clamp

* ESTIMATED WIRE LOADS
* tank rails to the buffer's input MIMs, 80 um a side at the core rails' 0.14 fF/um (layout note)
Xwbp tp vss cparasitic c=11f
Xwbn tn vss cparasitic c=11f
* buffer output to divider
Xwo outp vss cparasitic c=10f
.ends puttank
