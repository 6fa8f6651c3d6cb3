.subckt pair tp tn vtg vbp vdd vss

* TAIL
* 32 x the bias diode: 2.64 mA at tt (startup bench), since at 0.21 V the tail loses about 18 % to channel-length
* modulation against the diode; long L for low flicker noise
Xtail vt vtg vdd vdd sg13_lv_pmos w=320u l=0.4u ng=64
* holds the tail node at 2 f0 and keeps tail noise out of the pair
Xcvt vdd vt cap_cmim w=20u l=20u

* NMOS HALF, CROSS-COUPLED AT DC
* 1.3 mA per side at 20 uA/um: gm/ID 10, Cgg 2.1 fF/um (gm/ID table, tt, L 0.2 um), 13 mS each;
* L 0.2 um puts Vt 0.09 V below 0.13 um (threshold table, tt)
Xmn1 tp tn vss vss sg13_lv_nmos w=64u l=0.2u ng=16
Xmn2 tn tp vss vss sg13_lv_nmos w=64u l=0.2u ng=16

* PMOS HALF, CROSS-COUPLED THROUGH MIM
* 10 uA/um: gm/ID 9.9, Cgg 1.4 fF/um (gm/ID table, tt, L 0.13 um), 13 mS each for 0.18 pF of gate;
* gates sit at vbp so the stack fits 1.08 V; own well on vt, no body effect
Xmp1 tp gp1 vt vt sg13_lv_pmos w=128u l=0.13u ng=32
Xmp2 tn gp2 vt vt sg13_lv_pmos w=128u l=0.13u ng=32
* 600 fF against 0.18 pF of gate: 77 % of the opposite side's swing reaches the gate
Xcc1 tn gp1 cap_cmim w=20u l=20u
Xcc2 tp gp2 cap_cmim w=20u l=20u
* 20 kOhm: corner with Cc near 13 MHz, far below f0
Xrb1 gp1 vbp vss rppd w=0.5u l=38u
Xrb2 gp2 vbp vss rppd w=0.5u l=38u
.ends pair
