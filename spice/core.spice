.subckt core tp tn vtg vbp vtune vvar b0 b1 b2 b3 vdd vddd vss
Xpair tp tn vtg vbp vdd vss pair
Xtuning tp tn vtune vvar vss b3 vddd tuning
Xbank tp tn b0 b1 b2 b3 vddd vss bank

* ESTIMATED WIRE LOADS
* tank rails across pair, tuning and bank and the run to the buffer input, 85 fF per side
Xwp tp vss cparasitic c=85f
Xwn tn vss cparasitic c=85f
* tail node, vtg and vbp runs
Xwt vtg vss cparasitic c=10f
Xwb vbp vss cparasitic c=10f
.ends core
