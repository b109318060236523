* extracted cell whose device already has fingers
.subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6 w=10 l=0.15 nf=2
.ends cell
