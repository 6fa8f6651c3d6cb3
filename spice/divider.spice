.subckt divider in en div vddd vss

* ENABLE
xmenp enb en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; drives gates only
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives gates only

* INPUT COUPLING
* The bottom plate faces the buffer output, the stronger of the two nodes.
xcc x in cap_cmim w=10u l=10u ; 150 fF, 65 to 76% of the buffer swing reaches x

* SELF-BIASED INVERTER
* With en low the feedback opens and x is pulled to vddd, so clk rests high and no inverter sits at its trip point.
xmip n0 x vddd vddd sg13_lv_pmos w=15u l=0.13u ng=8 ; 1.5x the NMOS, best of 1.25 to 2.5 at ss_cold
xmin n0 x vss vss sg13_lv_nmos w=10u l=0.2u ng=5 ; L 0.2 um lowers Vt, 10 um reaches 3.6 GHz at ss_cold
xrfb n0 fb vss rppd w=0.5u l=60u ; 31 kOhm, 16 kOhm loaded n0 too much at ss_cold
xmfn fb en x vss sg13_lv_nmos w=0.3u l=0.13u ; feedback switch, well below xrfb
xmfp fb enb x vddd sg13_lv_pmos w=0.3u l=0.13u ; feedback switch, well below xrfb
xmpu x en vddd vddd sg13_lv_pmos w=1u l=0.13u ; pulls x to vddd within 5 ns of en falling

* CLOCK DRIVER
* Same device ratio and lengths as the first inverter, so its trip point matches the DC level of n0.
xmcp clk n0 vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; first stage clock, 7.5 um of gates
xmcn clk n0 vss vss sg13_lv_nmos w=3u l=0.2u ng=2 ; first stage clock, 7.5 um of gates

* DIVIDE BY 16
xs1 clk q1 enb vddd vss divider_stage
xs2 q1 q2 enb vddd vss divider_stage
xs3 q2 q3 enb vddd vss divider_stage
xs4 q3 q4 enb vddd vss divider_stage

* OUTPUT
xmop div q4 vddd vddd sg13_lv_pmos w=1u l=0.13u ; 20 fF at 200 MHz at most
xmon div q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; 20 fF at 200 MHz at most

* WIRE LOADS
xwx x vss cparasitic c=2f ; routing estimate
xwn0 n0 vss cparasitic c=2f ; routing estimate
xwclk clk vss cparasitic c=3f ; routing estimate
xwdiv div vss cparasitic c=2f ; routing estimate

.ends divider

* TSPC divide-by-2 with its output fed back to its input. Every stage has the sizes that the first
* one needs at 3.2 GHz and ss_cold.
.subckt divider_stage clk q enb vddd vss
xm1 n1 q vddd vddd sg13_lv_pmos w=2u l=0.13u ; input PMOS, in series with xm2
xm2 a clk n1 vddd sg13_lv_pmos w=2u l=0.13u ; charges a within a clock-low phase of 156 ps
xm3 a q vss vss sg13_lv_nmos w=1u l=0.13u ; discharges a, single device
xm4 b clk vddd vddd sg13_lv_pmos w=1.5u l=0.13u ; precharges b
xm5 b a n2 vss sg13_lv_nmos w=2u l=0.13u ; evaluates b, in series with xm6
xm6 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ; evaluates b, in series with xm5
xm7 q b vddd vddd sg13_lv_pmos w=2u l=0.13u ; drives q and the next stage clock
xm8 q clk n3 vss sg13_lv_nmos w=2u l=0.13u ; pulls q down, in series with xm9
xm9 n3 b vss vss sg13_lv_nmos w=2u l=0.13u ; pulls q down, in series with xm8
xmoff b enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds b low with en low, where clk is high
xwq q vss cparasitic c=1f ; wire load estimate
.ends divider_stage
