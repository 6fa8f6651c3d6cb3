.subckt pair tp tn vtg vbp vdd vss

* TAIL
* 52 x the bias diode: 4.01 mA at tt and 3.46 mA at ss_hot (startup bench). The extra current over the first
* cut's 32 x keeps the swing nearer the supply, where the frequency follows the tail current less.
Xtail vt vtg vdd vdd sg13_lv_pmos w=1040u l=0.8u ng=52 $ L 0.8 um: a quarter of the flicker of 0.4 um at the same W/L; 20 um fingers
* holds the tail node at 2 f0 and keeps tail noise out of the pair
Xcvt vdd vt cap_cmim w=20u l=20u

* NMOS HALF, CROSS-COUPLED AT DC
* Each side is two instances on the RF card, since the card gives every instance a fixed 40 Ohm of gate
* resistance and 0.48 um of extra charge width per finger. Two instances halve the first, and 8 um fingers
* keep the second at 6 % of the width.
Xmn1a tp tn vss vss sg13_lv_nmos w=32u l=0.2u ng=4 rfmode=1 $ 1.3 mA per side at 20 uA/um, gm/ID 10
Xmn1b tp tn vss vss sg13_lv_nmos w=32u l=0.2u ng=4 rfmode=1 $ L 0.2 um puts Vt 0.09 V below 0.13 um
Xmn2a tn tp vss vss sg13_lv_nmos w=32u l=0.2u ng=4 rfmode=1 $ mirror of Xmn1a
Xmn2b tn tp vss vss sg13_lv_nmos w=32u l=0.2u ng=4 rfmode=1 $ mirror of Xmn1b

* PMOS HALF, CROSS-COUPLED THROUGH MIM
* gates sit at vbp so the stack fits 1.08 V; own well on vt, no body effect
Xmp1a tp gp1 vt vt sg13_lv_pmos w=64u l=0.13u ng=8 rfmode=1 $ 10 uA/um, gm/ID 9.9, 22 Ohm of card gate resistance each
Xmp1b tp gp1 vt vt sg13_lv_pmos w=64u l=0.13u ng=8 rfmode=1 $ 8 um fingers, as the NMOS
Xmp2a tn gp2 vt vt sg13_lv_pmos w=64u l=0.13u ng=8 rfmode=1 $ mirror of Xmp1a
Xmp2b tn gp2 vt vt sg13_lv_pmos w=64u l=0.13u ng=8 rfmode=1 $ mirror of Xmp1b
Xcc1 tn gp1 cap_cmim w=24u l=24u $ 0.86 pF against 0.2 pF of gate: 81 % of the swing reaches it, for 0.7 mS more at ss_hot
Xcc2 tp gp2 cap_cmim w=24u l=24u
Xrb1 gp1 vbp vss rppd w=0.5u l=2.4u $ 1.25 kOhm: below its corner with Cc (120 MHz) its noise falls with R
Xrb2 gp2 vbp vss rppd w=0.5u l=2.4u
.ends pair
