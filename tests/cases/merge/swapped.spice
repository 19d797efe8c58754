* swapped   two fingers with drain and source as Magic gives them, one each way
.subckt mirror a g b vss
X10 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X11 b g a vss sg13_hv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u pre_layout=0
.ends mirror
