v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upper: g5v0d10v5 takes the 7.5 V drain peak, width sets the knee at vcas} 340 -110 0 0 0.25 0.25 {}
T {lower: nfet_01v8 L 0.15 for gm, width from the design procedure} 340 -10 0 0 0.25 0.25 {}
N 220 -180 220 -130 {lab=drain}
N 220 -180 320 -180 {lab=drain}
N 60 -100 180 -100 {lab=cas}
N 220 -70 220 -30 {lab=#net1}
N 60 0 180 0 {lab=gate}
N 220 30 220 80 {lab=vss}
N 60 80 220 80 {lab=vss}
C {devices/iopin.sym} 320 -180 0 0 {name=p1 lab=drain}
C {devices/ipin.sym} 60 0 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} 60 -100 0 0 {name=p3 lab=cas}
C {devices/iopin.sym} 60 80 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M2
W=\{wu\}
L=0.5
nf=\{nfu\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=\{wl\}
L=0.15
nf=\{nfl\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vss}
