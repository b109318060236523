v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -230 220 -320 {lab=feed}
N 60 -320 220 -320 {lab=feed}
N 220 -320 380 -320 {lab=feed}
N 220 -170 220 -90 {lab=mid}
N 60 -200 180 -200 {lab=cas}
N 420 -290 420 -90 {lab=vrep}
N 420 -120 560 -120 {lab=vrep}
N 180 -60 140 -60 {lab=vrep}
N 140 -60 140 20 {lab=vrep}
N 140 20 480 20 {lab=vrep}
N 480 20 480 -120 {lab=vrep}
C {devices/ipin.sym} 60 -320 0 0 {name=p1 lab=feed}
C {devices/ipin.sym} 60 -200 0 0 {name=p2 lab=cas}
C {devices/iopin.sym} 560 -120 0 0 {name=p3 lab=vrep}
C {devices/iopin.sym} 60 -440 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -400 0 1 {name=p5 lab=vss}
C {devices/lab_wire.sym} 220 -130 3 0 {name=l1 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 -200 0 1 {name=l2 lab=vss}
T {cascode at the cell's own vcas and density, so the lower} 620 -250 0 0 0.2 0.2 {}
T {device sees its cell's drain voltage} 620 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M1
W=\{w\}
L=\{lr\}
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
C {devices/lab_pin.sym} 220 -60 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=vss}
T {width sets the cell's density: the main's idle density,} 620 -70 0 0 0.2 0.2 {}
T {or a peak's crest density at onset} 620 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -320 0 0 {name=M3
W=\{wf\}
L=0.5
nf=\{nff\}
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
C {devices/lab_pin.sym} 420 -350 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l6 lab=vss}
T {follower closes the diode loop and carries the DAC current} 620 -370 0 0 0.2 0.2 {}
T {from vdd, so the replica keeps exactly its feed current} 620 -350 0 0 0.2 0.2 {}
T {thick oxide for the 3.6 V across it, its Vgs lifts feed} 620 -330 0 0 0.2 0.2 {}
T {above the cascode's knee} 620 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -60 0 0 {name=R1
L=32
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l8 lab=vss}
T {30 kohm keeps the follower conducting} 620 -130 0 0 0.2 0.2 {}
T {where no DAC loads vrep} 620 -110 0 0 0.2 0.2 {}
