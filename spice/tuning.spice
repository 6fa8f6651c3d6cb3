.subckt tuning tp tn vtune vvar vss

* P SIDE
* The MIM bottom plate faces the tank, so its substrate capacitance adds to the fixed tank
* capacitance instead of diluting the varactor at the gate.
XCcp gp tp cap_cmim w=30u l=30u $ 1.35 pF, twice Cv, for 450 fF and 153 fF/V at tt and vtune 0.6 V
XVp1 vtune gp vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ L of 1 um gives a bare slope ratio of 3.9 against 4.7 at 0.5 um
XVp2 vtune gp vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ four of these make Cv 673 fF at vtune 0.6 V
XVp3 vtune gp vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ 2 um fingers, one quarter of Cv
XVp4 vtune gp vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ 2 um fingers, one quarter of Cv
XRp gp vvar vss rppd w=0.5u l=59u $ 30 kOhm, 15 uS at the tank and a 2.6 MHz gate bias corner

* N SIDE
XCcn gn tn cap_cmim w=30u l=30u $ mirror of XCcp
XVn1 vtune gn vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp1
XVn2 vtune gn vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp2
XVn3 vtune gn vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp3
XVn4 vtune gn vtune vtune sg13_lv_pmos w=52u l=1u ng=26 $ mirror of XVp4
XRn gn vvar vss rppd w=0.5u l=59u $ mirror of XRp

.ends tuning
