* one varactor row of four fingers whose shared source Magic lumps on the first, and an nmos with areas of its own
.subckt row g vtune vss
X0 vss g vss vtune sg13_lv_pmos ad=1.52p pd=8.38u as=10p ps=40u w=8u l=1u pre_layout=0 rfmode=1
X1 vss g vss vtune sg13_lv_pmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=1u pre_layout=0 rfmode=1
X2 vss g vss vtune sg13_lv_pmos ad=1.52p pd=8.38u as=0 ps=0 w=8u l=1u pre_layout=0 rfmode=1
X3 vss g vss vtune sg13_lv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=1u pre_layout=0 rfmode=1
X4 g vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
C0 g vss 1e-15
.ends row
