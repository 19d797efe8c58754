* inside   devices at the edges of the model's range
.subckt inside a b c vdd vss
XN1  a b c vss sg13_hv_nmos w=4.8u l=0.45u ng=16   $ 0.30 um fingers
XN2  a b c vss sg13_hv_nmos w=10u l=10u
XP1  a b c vdd sg13_hv_pmos w=19u
+ l=0.4u ng=2
R1   a b 1k
.ends inside
