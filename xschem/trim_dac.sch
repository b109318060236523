v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 600 -580 600 -530 {lab=vrep}
N 600 -470 600 -400 {lab=gbias}
N 400 -400 2300 -400 {lab=gbias}
N 2300 -400 2400 -400 {lab=gbias}
N 400 -380 400 -400 {lab=gbias}
N 820 -330 820 -400 {lab=gbias}
N 1120 -330 1120 -400 {lab=gbias}
N 1420 -330 1420 -400 {lab=gbias}
N 1720 -330 1720 -400 {lab=gbias}
N 2020 -330 2020 -400 {lab=gbias}
N 1120 -270 1120 -210 {lab=d3}
N 1420 -270 1420 -210 {lab=d2}
N 1720 -270 1720 -210 {lab=d1}
N 2020 -270 2020 -210 {lab=d0}
N 320 -210 320 -240 {lab=iref}
N 200 -240 320 -240 {lab=iref}
N 260 -240 260 -180 {lab=iref}
N 260 -180 280 -180 {lab=iref}
C {devices/iopin.sym} 600 -580 3 0 {name=p1 lab=vrep}
C {devices/iopin.sym} 2400 -400 0 0 {name=p2 lab=gbias}
C {devices/ipin.sym} 200 -240 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 100 -700 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} 100 -660 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} 100 -620 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} 100 -580 0 0 {name=p7 lab=b0}
C {devices/iopin.sym} 100 -540 0 1 {name=p8 lab=vss}
C {devices/lab_wire.sym} 1120 -240 3 0 {name=w1 sig_type=std_logic lab=d3}
C {devices/lab_wire.sym} 1420 -240 3 0 {name=w2 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 1720 -240 3 0 {name=w3 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 2020 -240 3 0 {name=w4 sig_type=std_logic lab=d0}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -500 0 0 {name=R1
L=8.5
model=res_high_po_1p41
spiceprefix=X
mult=\{nr\}}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l1 lab=vss}
T {level shift: nr units of 2.24 kohm in parallel, a few hundred ohm} 640 -530 0 0 0.2 0.2 {}
T {so the gate-bias node settles in nanoseconds, and a V_BG ratio of res_high_po} 640 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -350 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=\{ncap\} spiceprefix=X}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l2 lab=vss}
T {2 pF squares: RF ground behind the gate feed, few enough} 200 -470 0 0 0.2 0.2 {}
T {to keep the node's time constant near 5 ns} 200 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=Mref
W=\{wref\}
L=0.5
nf=\{nfref\}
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
C {devices/lab_pin.sym} 320 -180 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=vss}
T {reference: wref sets the unit current from the 10 uA of iref, in the units' finger width} 120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mped[10:0]
W=\{wunit\}
L=0.5
nf=\{nfunit\}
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
C {devices/lab_pin.sym} 780 -300 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l7 lab=vss}
T {11 units of pedestal, always on} 700 -160 0 0 0.2 0.2 {}
T {L 0.5 near weak inversion: within 2% of its own slope down to 0.13 V} 700 -140 0 0 0.2 0.2 {}
T {with a modest DIBL slope, 5 um fingers} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=Ms3
W=\{8*wsw\}
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l8 lab=b3}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=Mb3[7:0]
W=\{wunit\}
L=0.5
nf=\{nfunit\}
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
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Ms2
W=\{4*wsw\}
L=0.15
nf=4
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
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l13 lab=b2}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=Mb2[3:0]
W=\{wunit\}
L=0.5
nf=\{nfunit\}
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
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=Ms1
W=\{2*wsw\}
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l18 lab=b1}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=Mb1[1:0]
W=\{wunit\}
L=0.5
nf=\{nfunit\}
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
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l20 lab=iref}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Ms0
W=\{wsw\}
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l23 lab=b0}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=Mb0
W=\{wunit\}
L=0.5
nf=\{nfunit\}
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
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l25 lab=iref}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l27 lab=vss}
T {switch widths follow the bit weight, so every unit} 1100 -470 0 0 0.2 0.2 {}
T {loses the same few millivolts; L 0.15 for a low Ron at vdig 1.62 V} 1100 -450 0 0 0.2 0.2 {}
T {8, 4, 2 and 1 units, one instance each for their own mismatch draws} 1100 -100 0 0 0.2 0.2 {}
