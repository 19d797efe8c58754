* extracted   a few finger devices of an extracted core, drain and source as Magic gives them
.subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss
X0 vts g1h vtd vts sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.2u pre_layout=0
X14 vtd vtd vts vts sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2.2u pre_layout=0
X25 g12 g12 vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X88 n3a vtd d3 vss sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=9.5u pre_layout=0
X266 net_3_77_161_54 vtd vts vss sg13_hv_nmos
+ ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=10u pre_layout=0
X92 net_22_82_161_54 g4w vts vss sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=10u pre_layout=0
X827 ref vtd n2d vss sg13_hv_nmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=4u l=4u pre_layout=0
X283 g1h sel_wide vts vss sg13_hv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.5u pre_layout=0
X649 g1h sel_high vtd vss sg13_hv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.5u pre_layout=0
X759 g4w sel_wide vtd vss sg13_hv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.5u pre_layout=0
X826 g4w sel_high vtd vdd sg13_hv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=1u l=0.5u pre_layout=0
Cw0 d3 g12 1.4897e-13
.ends
