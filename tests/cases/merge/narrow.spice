* narrow   parallel fingers of 0.5 um and of 1 um
.subckt stack d g s vss
X0 d g s vss sg13_hv_nmos ad=0.095p pd=0.88u as=0.19p ps=1.76u w=0.5u l=7.8u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=7.8u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4.5u pre_layout=0
X3 s g d vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4.5u pre_layout=0
.ends stack
