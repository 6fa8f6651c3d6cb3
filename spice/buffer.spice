.subckt buffer inp inn outp outn ibias en vdd vddd vss

* INPUT COUPLING
* The bottom plates face the tank, which absorbs their parasitic capacitance.
xccp gatep inp cap_cmim w=10u l=10u ; 150 fF, 84 to 86% of the tank swing reaches the gate
xccn gaten inn cap_cmim w=10u l=10u ; matches xccp
xrgp gatep vbias vss rppd w=0.5u l=40u ; 21 kOhm, high-pass corner near 40 MHz
xrgn gaten vbias vss rppd w=0.5u l=40u ; matches xrgp

* INPUT BIAS
* A scaled copy of the pair device stacked on a resistor puts the gates one Vgs above the tail headroom,
* so the tail keeps 0.24 V at ss_cold and the gate bias does not follow vdd up at ff_cold.
xrbt vdd vbias vss rppd w=0.5u l=30u ; 16 kOhm, 12 uA at tt
xmbr vbias vbias vrep vss sg13_lv_nmos w=0.4u l=0.13u ; pair current density at 1/40 of the width
xrbb vrep vfoot vss rppd w=0.5u l=50u ; 26 kOhm, 0.34 V of tail headroom at tt
* The foot switch takes its gate from the reference diode, so with en low (no reference) the leg is off.
xmfoot vfoot ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; about 20 mV at 12 uA

* PAIR AND LOADS
xm1 outn gatep tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; Vgs 0.7 V at 0.5 mA at ss_cold, 25 fF seen by the tank
xm2 outp gaten tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches xm1
xrlp vdd outp vss rppd w=2u l=3.6u ; 500 Ohm, 0.5 V swing with the common mode 0.25 V below vdd
xrln vdd outn vss rppd w=2u l=3.6u ; matches xrlp

* TAIL MIRROR
xmref ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; diode for the 100 uA reference, 2 um fingers
xmtail tail ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 10 to 1, 0.87 to 1.05 mA over the corners

* OUTN DUMMY
* outp drives the divider, so outn drives a copy of its input stage and both see one load.
xdummy outn en vddd vss buffer_dummy

* WIRE LOADS
xwop outp vss cparasitic c=5f ; routing estimate
xwon outn vss cparasitic c=5f ; routing estimate
xwgp gatep vss cparasitic c=2f ; routing estimate
xwgn gaten vss cparasitic c=2f ; routing estimate
xwtail tail vss cparasitic c=3f ; routing estimate

.ends buffer

* Copy of the divider's input stage and clock driver, sizes as there, with the driver's output open.
.subckt buffer_dummy in en vddd vss
xmenp enb en vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xcc x in cap_cmim w=10u l=10u
xmip n0 x vddd vddd sg13_lv_pmos w=15u l=0.13u ng=8
xmin n0 x vss vss sg13_lv_nmos w=10u l=0.2u ng=5
xrfb n0 fb vss rppd w=0.5u l=60u
xmfn fb en x vss sg13_lv_nmos w=0.3u l=0.13u
xmfp fb enb x vddd sg13_lv_pmos w=0.3u l=0.13u
xmpu x en vddd vddd sg13_lv_pmos w=1u l=0.13u
xmcp clk n0 vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=2
xmcn clk n0 vss vss sg13_lv_nmos w=3u l=0.2u ng=2
xwx x vss cparasitic c=2f ; routing estimate
xwn0 n0 vss cparasitic c=2f ; routing estimate
xwclk clk vss cparasitic c=3f ; routing estimate
.ends buffer_dummy
