v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {width sets the replica's density to its cell's: the main's idle density, or a peak's crest density at onset} 260 -20 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -80 0 0 {name=p1 lab=vrep}
C {devices/iopin.sym} -100 -40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=\{w\}
L=0.15
nf=\{nf\}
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vrep}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vrep}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l4 lab=vss}
