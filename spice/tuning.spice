.subckt tuning tp tn vtune vvar vss

* P SIDE
* The MIM bottom plate faces the tank, so its substrate capacitance adds to the fixed tank
* capacitance instead of diluting the varactor at the gate.
* The varactor's well carries vtune and its source and drain sit on vss. With the gate near vvar the
* channel can then never invert, so C keeps falling through depletion up to vtune 1.2 V; with source
* and drain on vtune the curve turned back near 0.8 V in the transient.
XCcp gp tp cap_cmim w=26u l=26u $ 1.0 pF, about 1.5 Cv: 141 fF/V at vtune 0.6 V, slope ratio 2.0 over 0.4 to 0.8 V in the transient
XVp1 vss gp vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ L of 1 um gives a bare slope ratio of 3.9 against 4.7 at 0.5 um
XVp2 vss gp vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ four of these make Cv about 0.65 pF at vtune 0.6 V
XVp3 vss gp vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ 2 um fingers, one quarter of Cv
XVp4 vss gp vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ 2 um fingers, one quarter of Cv
XRp gp vvar vss rppd w=0.5u l=59u $ 30 kOhm, 15 uS at the tank and a 2.6 MHz gate bias corner

* N SIDE
XCcn gn tn cap_cmim w=26u l=26u $ mirror of XCcp
XVn1 vss gn vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp1
XVn2 vss gn vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp2
XVn3 vss gn vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp3
XVn4 vss gn vss vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp4
XRn gn vvar vss rppd w=0.5u l=59u $ mirror of XRp

.ends tuning
