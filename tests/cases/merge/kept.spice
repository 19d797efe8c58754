* kept   capacitors and resistors of an extraction beside two fingers
.subckt core vtd vts vdd vss
X0 vtd vtd vts vts sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4.5u pre_layout=0
X1 vts vtd vtd vts sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4.5u pre_layout=0
Cw0 vdd vts 4.62213e-15
Cw1 vss vtd 1.3753e-13
Cw2 vtd vts 7.58507e-14
Rfloat0 vtd 0 1e15
.ends core
