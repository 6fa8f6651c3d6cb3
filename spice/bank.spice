.subckt bank_unit tp tn sel vddd vss
* 48 fF: with the off switch's junctions in series this steps the tank by about 38 fF
Xcp tp np cap_cmim w=5.6u l=5.6u
Xcn tn nn cap_cmim w=5.6u l=5.6u
* about 150 Ohm on, so each switched cap keeps a Q near 20 at 2.5 GHz
Xsw np sel nn vss sg13_lv_nmos w=16u l=0.13u ng=4
* weak plate pulls: low when on, vddd when off so the junctions stay reverse-biased
Xdp np sel vss vss sg13_lv_nmos w=0.3u l=2u
Xdn nn sel vss vss sg13_lv_nmos w=0.3u l=2u
Xup np sel vddd vddd sg13_lv_pmos w=0.3u l=2u
Xun nn sel vddd vddd sg13_lv_pmos w=0.3u l=2u
.ends bank_unit

.subckt bank_driver in out vddd vss
* fans out to at most eight unit switches, 128 um of gate
Xn1 inb in vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 inb in vddd vddd sg13_lv_pmos w=2u l=0.13u
Xn2 out inb vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 out inb vddd vddd sg13_lv_pmos w=8u l=0.13u
.ends bank_driver

.subckt bank tp tn b0 b1 b2 b3 vddd vss

* DRIVERS
Xd0 b0 s0 vddd vss bank_driver
Xd1 b1 s1 vddd vss bank_driver
Xd2 b2 s2 vddd vss bank_driver
Xd3 b3 s3 vddd vss bank_driver

* BIT 0
Xu0 tp tn s0 vddd vss bank_unit

* BIT 1
Xu1a tp tn s1 vddd vss bank_unit
Xu1b tp tn s1 vddd vss bank_unit

* BIT 2
Xu2a tp tn s2 vddd vss bank_unit
Xu2b tp tn s2 vddd vss bank_unit
Xu2c tp tn s2 vddd vss bank_unit
Xu2d tp tn s2 vddd vss bank_unit

* BIT 3
Xu3a tp tn s3 vddd vss bank_unit
Xu3b tp tn s3 vddd vss bank_unit
Xu3c tp tn s3 vddd vss bank_unit
Xu3d tp tn s3 vddd vss bank_unit
Xu3e tp tn s3 vddd vss bank_unit
Xu3f tp tn s3 vddd vss bank_unit
Xu3g tp tn s3 vddd vss bank_unit
Xu3h tp tn s3 vddd vss bank_unit
.ends bank
