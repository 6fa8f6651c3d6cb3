.subckt clamp clamp vtune vdd vddd vss

* CONTROL
Xin_n clampb clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
Xin_p clampb clamp vddd vddd sg13_lv_pmos w=1u l=0.13u

* VDD/2 DIVIDER
* head and foot switches of equal on-resistance, so the midpoint stays at vdd/2
Xst ntop clampb vdd vdd sg13_lv_pmos w=8u l=0.13u
Xsb nbot clamp vss vss sg13_lv_nmos w=4u l=0.13u
* two equal 20 kOhm legs, 30 uA only while clamping
Xrt ntop mid vss rppd w=0.5u l=38u
Xrb mid nbot vss rppd w=0.5u l=38u

* SWITCH ONTO VTUNE
* about 1 kOhm on, small beside the 10 kOhm source of the divider
Xtn mid clamp vtune vss sg13_lv_nmos w=4u l=0.13u
Xtp mid clampb vtune vdd sg13_lv_pmos w=8u l=0.13u
.ends clamp
