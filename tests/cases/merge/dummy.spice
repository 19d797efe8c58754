* dummy   shorted dummies, one with its junctions left to the model, and a device tied on three terminals
.subckt array vts vss
X7 vss vss vss vss sg13_hv_nmos ad=3.8p pd=20.76u as=1.78044n ps=0.01379 w=10u l=2u pre_layout=0
X11 vss vss vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=2u pre_layout=0
X12 vts vts vts vss sg13_hv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=0.5u l=9.72u pre_layout=0
.ends array
