.subckt core tp tn vtg vbp vtune vvar b0 b1 b2 b3 clamp vdd vddd vss
Xpair tp tn vtg vbp vdd vss pair
Xtuning tp tn vtune vvar vss vddd clamp tuning
Xbank tp tn b0 b1 b2 b3 vddd vss bank

* ESTIMATED WIRE LOADS
* tank rails of the drawn core between the cells, 126 um of TopMetal1 and the straps, 17.5 fF per side
Xwp tp vss cparasitic c=17.5f
Xwn tn vss cparasitic c=17.5f
* vtg and vbp runs from the bias block, which is not drawn
Xwt vtg vss cparasitic c=10f
Xwb vbp vss cparasitic c=10f
.ends core
