* extracted cell with parallel fingers
.subckt cell d g s vss
Cw0 d g 1.5e-15
X0 mid g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.15
X1 vss g mid vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.8 ps=5.3
+ w=5 l=0.15
X2 mid g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.15
X3 d s mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 mid s vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.15
X5 g vss vss sky130_fd_pr__res_high_po_0p35 l=18
.ends cell
