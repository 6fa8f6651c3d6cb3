.subckt pair tp tn vtg vbp vdd vss

* TAIL
* 32 x the bias diode: 2.8 mA at 0.22 V, where channel-length modulation costs 12 % against the diode; long L for low flicker noise
Xtail vt vtg vdd vdd sg13_lv_pmos w=320u l=0.4u ng=64
* holds the tail node at 2 f0 and keeps tail noise out of the pair
Xcvt vdd vt cap_cmim w=20u l=20u

* NMOS HALF, CROSS-COUPLED AT DC
* 1.4 mA per side near gm/ID 10; L 0.2 um lowers Vt about 0.1 V against 0.13 um at ss_cold
Xmn1 tp tn vss vss sg13_lv_nmos w=64u l=0.2u ng=16
Xmn2 tn tp vss vss sg13_lv_nmos w=64u l=0.2u ng=16

* PMOS HALF, CROSS-COUPLED THROUGH MIM
* minimum L for gm per capacitance; gates sit at vbp so the stack fits 1.08 V; own well on vt, no body effect
Xmp1 tp gp1 vt vt sg13_lv_pmos w=128u l=0.13u ng=32
Xmp2 tn gp2 vt vt sg13_lv_pmos w=128u l=0.13u ng=32
* 600 fF, about 5 x the PMOS gate capacitance, so gm_p loses under 17 %
Xcc1 tn gp1 cap_cmim w=20u l=20u
Xcc2 tp gp2 cap_cmim w=20u l=20u
* 20 kOhm: corner with Cc near 13 MHz, far below f0
Xrb1 gp1 vbp vss rppd w=0.5u l=38u
Xrb2 gp2 vbp vss rppd w=0.5u l=38u
.ends pair
