* two-level hierarchy for the device walker
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2 a
+ inner vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends
.subckt top in out vss
x1 in mid vss leaf
x2 mid out 0 leaf
.ends
