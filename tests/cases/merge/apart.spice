* apart   a reference finger and one that differs from it in a single way
.subckt drain d d2 g s b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d2 g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
.ends drain
.subckt gate d g g2 s b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g2 s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
.ends gate
.subckt source d g s s2 b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g s2 b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
.ends source
.subckt bulk d g s b b2
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g s b2 sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
.ends bulk
.subckt model d g s b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g s b sg13_hv_pmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
.ends model
.subckt width d g s b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1.01u l=1u pre_layout=0
.ends width
.subckt length d g s b
X0 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1u pre_layout=0
X1 d g s b sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=1u l=1.01u pre_layout=0
.ends length
