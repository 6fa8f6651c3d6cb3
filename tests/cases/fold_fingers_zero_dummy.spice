* two-finger pair half and a dummy whose vss diffusion is 0 with no lump on the net; fold must stop
.subckt half tp tn vss
X0 tp tn vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0 rfmode=1
X1 vss tn tp vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0 rfmode=1
X2 tp tn vss vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0 rfmode=1
X3 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=0.2u pre_layout=0
X4 tp vss cap_cmim l=10u w=10u
Cw0 tp tn 2.5e-15
.ends half
