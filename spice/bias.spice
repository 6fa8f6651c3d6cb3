.subckt bias iref en clamp vtg vbp vvar ibuf vdd vss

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
* 400 kOhm and 20 pF: 20 kHz corner. Above it the resistor's own noise falls as 1/(R C^2), and at 100 kOhm
* and 10 pF it was the largest slow source at 1 MHz offset (.noise contributions, tt).
Xrf td vtg vss rppd w=0.5u l=768u
Xcf vtg vdd cap_cmim w=115u l=115u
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
* 100 kOhm and 20 pF: vbp moves the tail's Vsd, about 330 MHz/V at tt, so the replica's noise is filtered
Xrbf vbr vbp vss rppd w=0.5u l=192u
Xcbf vbp vdd cap_cmim w=115u l=115u
Xbbn vbr clamp vbp vss sg13_lv_nmos w=2u l=0.13u $ bypass while clamped, as for the tail gate
Xbbp vbr clampb vbp vdd sg13_lv_pmos w=4u l=0.13u

* VARACTOR GATE BIAS
* 25 uA into a forward p+/n-well junction, whose voltage has no process corner and falls with
* temperature, as the varactor's flat band does. The own mirror keeps vvar off the tail's sizes.
Xnv pv nref vss vss sg13_lv_nmos w=1u l=1u
Xpvd pv pv vdd vdd sg13_lv_pmos w=5u l=1u
Xpv vj pv vdd vdd sg13_lv_pmos w=5u l=1u $ L 1 um: 10 to 22 mV of vvar per volt of vdd
Xjd vj vj vj vss sg13_lv_pmos w=3u l=1u $ source and drain junctions only, gate in accumulation
* 100 kOhm and 5 pF, bypassed while clamped
Xrvf vj vvar vss rppd w=0.5u l=192u
Xcvf vvar vss cap_cmim w=58u l=58u
Xbvn vj clamp vvar vss sg13_lv_nmos w=2u l=0.13u
Xbvp vj clampb vvar vdd sg13_lv_pmos w=4u l=0.13u

* BUFFER REFERENCE
Xpb ibuf pd vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
.ends bias
