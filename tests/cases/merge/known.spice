* known   three parallel fingers, one of them an end finger, and a lone device
.subckt pair d g s vss
X0 d g s vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.8p ps=20.76u w=10u l=2u pre_layout=0
X1 d g s vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 d g s vss sg13_hv_nmos
+ ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 s g vss vss sg13_hv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=1u l=0.5u pre_layout=0
Cw0 d g 1.5e-15
.ends pair
