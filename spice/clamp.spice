.subckt clamp clamp level vtune vdd vddd vss

* CONTROL
* one of the two taps drives vtune while clamp is high: vdd/2 with level low, 0.3 vdd with level high
Xin_n clampb clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
Xin_p clampb clamp vddd vddd sg13_lv_pmos w=1u l=0.13u
Xil_n levelb level vss vss sg13_lv_nmos w=0.5u l=0.13u
Xil_p levelb level vddd vddd sg13_lv_pmos w=1u l=0.13u
Xmid_na onmid clampb vss vss sg13_lv_nmos w=0.5u l=0.13u $ onmid = clamp and not level
Xmid_nb onmid level vss vss sg13_lv_nmos w=0.5u l=0.13u
Xmid_pa xmid clampb vddd vddd sg13_lv_pmos w=2u l=0.13u
Xmid_pb onmid level xmid vddd sg13_lv_pmos w=2u l=0.13u
Xlow_na onlow clampb vss vss sg13_lv_nmos w=0.5u l=0.13u $ onlow = clamp and level
Xlow_nb onlow levelb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlow_pa xlow clampb vddd vddd sg13_lv_pmos w=2u l=0.13u
Xlow_pb onlow levelb xlow vddd sg13_lv_pmos w=2u l=0.13u
Xom_n offmid onmid vss vss sg13_lv_nmos w=0.5u l=0.13u
Xom_p offmid onmid vddd vddd sg13_lv_pmos w=1u l=0.13u
Xol_n offlow onlow vss vss sg13_lv_nmos w=0.5u l=0.13u
Xol_p offlow onlow vddd vddd sg13_lv_pmos w=1u l=0.13u

* LADDER
* head and foot switches of equal on-resistance, so the taps keep their ratios of vdd
Xst ntop clampb vdd vdd sg13_lv_pmos w=8u l=0.13u
Xsb nbot clamp vss vss sg13_lv_nmos w=4u l=0.13u
* 20, 8 and 12 kOhm of one width: taps at 0.5 and 0.3 of vdd, 30 uA only while clamping
Xrt ntop mid vss rppd w=0.5u l=38u
Xrm mid low vss rppd w=0.5u l=15.2u
Xrb low nbot vss rppd w=0.5u l=22.8u

* SWITCHES ONTO VTUNE
* about 1 kOhm on, small beside the 10 kOhm source of the ladder
Xtn mid onmid vtune vss sg13_lv_nmos w=4u l=0.13u
Xtp mid offmid vtune vdd sg13_lv_pmos w=8u l=0.13u
Xln low onlow vtune vss sg13_lv_nmos w=4u l=0.13u
Xlp low offlow vtune vdd sg13_lv_pmos w=8u l=0.13u
.ends clamp
