.subckt puttank vdd vddd vss iref vtune en clamp b0 b1 b2 b3 outp outn div
Xcore tp tn vtg vbp vtune vvar b0 b1 b2 b3 clamp vdd vddd vss core
* centre tap left open: the NMOS half sets the tank common mode
Xcoil tp tn ct coil
Xbias iref en clamp vtg vbp vvar ibuf vdd vss bias
Xbuffer tp tn outp outn ibuf en vdd vddd vss buffer
Xdivider outp en div vddd vss divider
Xclamp clamp vtune vdd vddd vss clamp

* ESTIMATED WIRE LOAD
* buffer output to divider
Xwo outp vss cparasitic c=10f
.ends puttank
