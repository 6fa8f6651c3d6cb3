.subckt bias iref en clamp t0 t1 t2 t3 vtg vbp vvar ibuf vdd vss

* ENABLE AND CLAMP LOGIC
Xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
Xien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
Xicl_n clampb clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
Xicl_p clampb clamp vdd vdd sg13_lv_pmos w=1u l=0.13u

* REFERENCE
* 100 uA diode, L 1 um for mirror accuracy; Vgs 0.60 V at 25 uA/um (gm/ID table, tt, L 1 um)
Xref nref nref vss vss sg13_lv_nmos w=4u l=1u
* 2.5 kOhm between the pin and the diode; the pin sits 0.25 V above Vgs (0.98 V at ss_hot)
Xrvb iref nref vss rppd w=1u l=9.6u
* en low parks the reference at ground, so every mirror below is off
Xrefoff nref enb vss vss sg13_lv_nmos w=2u l=0.13u

* TAIL GATE
Xnt pd nref vss vss sg13_lv_nmos w=4u l=1u
Xpd pd pd vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2 $ buffer reference diode
Xntd td nref vss vss sg13_lv_nmos w=4u l=1u
Xptd td td vdd vdd sg13_lv_pmos w=20u l=0.8u $ the tail is 52 of these, same L and finger width
* 400 kOhm and 40 pF: 10 kHz corner. Above it the resistor's own noise falls as 1/(R C^2). The tail gate
* leaks about 8 nA, 3 mV across 400 kOhm, so C and not R grows.
Xrf td vtg vss rppd w=0.5u l=768u
Xcf vtg vdd cap_cmim w=163u l=163u
* while clamped the filter is bypassed, so the tail settles in well under the 2 us wait
Xbyn td clamp vtg vss sg13_lv_nmos w=2u l=0.13u
Xbyp td clampb vtg vdd sg13_lv_pmos w=4u l=0.13u
* en low pulls the tail gate to vdd
Xtoff vtg en vdd vdd sg13_lv_pmos w=2u l=0.13u

* PMOS GATE BIAS
* 50 uA through 5 kOhm: vbp sits one pair Vsg below vdd - 0.25 V, which leaves the tail 0.14 to 0.17 V
Xnb vbr nref vss vss sg13_lv_nmos w=2u l=1u
Xrh vdd xh vss rppd w=1u l=19u
Xrep vbr vbr xh xh sg13_lv_pmos w=4.5u l=0.13u $ pair PMOS density and length: 128 um at 1.3 mA
* 400 kOhm and 20 pF: vbp moves the tail's Vsd, about 330 MHz/V at tt, so the replica's noise is filtered
Xrbf vbr vbp vss rppd w=0.5u l=768u
Xcbf vbp vdd cap_cmim w=115u l=115u
Xbbn vbr clamp vbp vss sg13_lv_nmos w=2u l=0.13u $ bypass while clamped, as for the tail gate
Xbbp vbr clampb vbp vdd sg13_lv_pmos w=4u l=0.13u

* VARACTOR GATE BIAS
* 25 uA into a forward p+/n-well junction, whose voltage has no process corner and falls with
* temperature, as the varactor's flat band does. The own mirror keeps vvar off the tail's sizes.
Xnv pv nref vss vss sg13_lv_nmos w=1u l=1u
Xpvd pv pv vdd vdd sg13_lv_pmos w=640u l=0.5u ng=32
Xpv vs15 pv vdd vdd sg13_lv_pmos w=640u l=0.5u ng=32 $ the top tap sits 0.06 V under vdd at ss_cold, so W/L is 1280 for the least Vsd in triode; a 20 um by 1 um pair moved vvar 135 mV/V there at trim 3
Xjd vs0 vs0 vs0 vss sg13_lv_pmos w=8u l=1u $ source and drain junctions only, gate in accumulation; 8 um puts the corners and crossings near trims 2 to 13

* TRIM LADDER
* The junction current runs through 15 equal rppd steps, so tap k sits k steps above the junction.
* The step goes with the sheet resistance, and calibration measures the slope that it gives.
Xrs1 vs1 vs0 vss rppd w=2u l=4u $ about 510 Ohm, 12.7 mV at tt: 3% of the slope count a step
Xrs2 vs2 vs1 vss rppd w=2u l=4u
Xrs3 vs3 vs2 vss rppd w=2u l=4u
Xrs4 vs4 vs3 vss rppd w=2u l=4u
Xrs5 vs5 vs4 vss rppd w=2u l=4u
Xrs6 vs6 vs5 vss rppd w=2u l=4u
Xrs7 vs7 vs6 vss rppd w=2u l=4u
Xrs8 vs8 vs7 vss rppd w=2u l=4u
Xrs9 vs9 vs8 vss rppd w=2u l=4u
Xrs10 vs10 vs9 vss rppd w=2u l=4u
Xrs11 vs11 vs10 vss rppd w=2u l=4u
Xrs12 vs12 vs11 vss rppd w=2u l=4u
Xrs13 vs13 vs12 vss rppd w=2u l=4u
Xrs14 vs14 vs13 vss rppd w=2u l=4u
Xrs15 vs15 vs14 vss rppd w=2u l=4u

* TRIM SELECT
* A tree of PMOS pass devices picks tap t3..t0. The taps sit 0.7 to 1.08 V up, where a PMOS with its
* gate at ground conducts and one with its gate at vdd is off, and the tree carries no DC current.
Xi0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xi0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xi1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xi1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xi2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xi2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xi3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xi3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xa0 ma0 t0 vs0 vdd sg13_lv_pmos w=4u l=0.13u $ 4 um: at 1 um the tree, with its body effect, charged vvar 15 mV short of a full step in 2 us at ss_hot
Xb0 ma0 t0b vs1 vdd sg13_lv_pmos w=4u l=0.13u
Xa1 ma1 t0 vs2 vdd sg13_lv_pmos w=4u l=0.13u
Xb1 ma1 t0b vs3 vdd sg13_lv_pmos w=4u l=0.13u
Xa2 ma2 t0 vs4 vdd sg13_lv_pmos w=4u l=0.13u
Xb2 ma2 t0b vs5 vdd sg13_lv_pmos w=4u l=0.13u
Xa3 ma3 t0 vs6 vdd sg13_lv_pmos w=4u l=0.13u
Xb3 ma3 t0b vs7 vdd sg13_lv_pmos w=4u l=0.13u
Xa4 ma4 t0 vs8 vdd sg13_lv_pmos w=4u l=0.13u
Xb4 ma4 t0b vs9 vdd sg13_lv_pmos w=4u l=0.13u
Xa5 ma5 t0 vs10 vdd sg13_lv_pmos w=4u l=0.13u
Xb5 ma5 t0b vs11 vdd sg13_lv_pmos w=4u l=0.13u
Xa6 ma6 t0 vs12 vdd sg13_lv_pmos w=4u l=0.13u
Xb6 ma6 t0b vs13 vdd sg13_lv_pmos w=4u l=0.13u
Xa7 ma7 t0 vs14 vdd sg13_lv_pmos w=4u l=0.13u
Xb7 ma7 t0b vs15 vdd sg13_lv_pmos w=4u l=0.13u
Xc0 mb0 t1 ma0 vdd sg13_lv_pmos w=4u l=0.13u
Xd0 mb0 t1b ma1 vdd sg13_lv_pmos w=4u l=0.13u
Xc1 mb1 t1 ma2 vdd sg13_lv_pmos w=4u l=0.13u
Xd1 mb1 t1b ma3 vdd sg13_lv_pmos w=4u l=0.13u
Xc2 mb2 t1 ma4 vdd sg13_lv_pmos w=4u l=0.13u
Xd2 mb2 t1b ma5 vdd sg13_lv_pmos w=4u l=0.13u
Xc3 mb3 t1 ma6 vdd sg13_lv_pmos w=4u l=0.13u
Xd3 mb3 t1b ma7 vdd sg13_lv_pmos w=4u l=0.13u
Xe0 mc0 t2 mb0 vdd sg13_lv_pmos w=4u l=0.13u
Xf0 mc0 t2b mb1 vdd sg13_lv_pmos w=4u l=0.13u
Xe1 mc1 t2 mb2 vdd sg13_lv_pmos w=4u l=0.13u
Xf1 mc1 t2b mb3 vdd sg13_lv_pmos w=4u l=0.13u
Xg0 vj t3 mc0 vdd sg13_lv_pmos w=4u l=0.13u
Xh0 vj t3b mc1 vdd sg13_lv_pmos w=4u l=0.13u

* 100 kOhm and 5 pF, bypassed while clamped, so a new trim settles inside the calibration's 2 us wait
Xrvf vj vvar vss rppd w=0.5u l=192u
Xcvf vvar vss cap_cmim w=58u l=58u
Xbvn vj clamp vvar vss sg13_lv_nmos w=2u l=0.13u
Xbvp vj clampb vvar vdd sg13_lv_pmos w=4u l=0.13u

* BUFFER REFERENCE
Xpb ibuf pd vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
.ends bias
