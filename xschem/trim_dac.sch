v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vrep}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=gbias}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=b0}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Mreference_top
W=2304
L=1
nf=288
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
C {devices/lab_pin.sym} -80 -30 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} -80 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 30 0 1 {name=l12 lab=reference_mid}
T {72 unit tops in 8 um fingers} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 120 0 0 {name=Mreference_bottom
W=288
L=2
nf=72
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
C {devices/lab_pin.sym} -80 90 0 1 {name=l13 lab=reference_mid}
C {devices/lab_pin.sym} -120 120 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} -80 120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -80 150 0 1 {name=l16 lab=vss}
T {72 unit bottoms: a unit is iref/72 = 139 nA,} 20 100 0 0 0.2 0.2 {}
T {so code 15 draws 3.61 uA, 10% under 4 uA} 20 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mpedestal_top[10:0]
W=32
L=1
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=gbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 520 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l20 lab=pedestal_mid}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=Mpedestal_bottom[10:0]
W=4
L=2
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
C {devices/lab_pin.sym} 520 90 0 1 {name=l21 lab=pedestal_mid}
C {devices/lab_pin.sym} 480 120 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 520 120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
T {S 32 on the bottom's S 2 holds the} 620 -20 0 0 0.2 0.2 {}
T {unit within 2.4% from 0.1 V to vrep} 620 0 0 0 0.2 0.2 {}
T {weak inversion, 8 um2 for matching} 620 100 0 0 0.2 0.2 {}
T {11 units, the fixed pedestal} 480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mbit3_top[7:0]
W=32
L=1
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=bit3_drain}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 980 0 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 980 30 0 1 {name=l28 lab=bit3_mid}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=Mbit3_bottom[7:0]
W=4
L=2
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
C {devices/lab_pin.sym} 980 90 0 1 {name=l29 lab=bit3_mid}
C {devices/lab_pin.sym} 940 120 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 980 120 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 980 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -120 0 0 {name=Mswitch3
W=4
L=0.5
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
C {devices/lab_pin.sym} 980 -150 0 1 {name=l33 lab=gbias}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l34 lab=b3}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l36 lab=bit3_drain}
T {8 units on b3, 0.5 um of width a unit} 1080 -140 0 0 0.2 0.2 {}
T {L 0.5 keeps the off leakage low} 1080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=Mbit2_top[3:0]
W=32
L=1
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
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l37 lab=bit2_drain}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l40 lab=bit2_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1420 120 0 0 {name=Mbit2_bottom[3:0]
W=4
L=2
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
C {devices/lab_pin.sym} 1440 90 0 1 {name=l41 lab=bit2_mid}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -120 0 0 {name=Mswitch2
W=2
L=0.5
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
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l45 lab=gbias}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l46 lab=b2}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1440 -90 0 1 {name=l48 lab=bit2_drain}
T {4 units on b2, 0.5 um of width a unit} 1540 -140 0 0 0.2 0.2 {}
T {L 0.5 keeps the off leakage low} 1540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=Mbit1_top[1:0]
W=32
L=1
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
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l49 lab=bit1_drain}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l52 lab=bit1_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1880 120 0 0 {name=Mbit1_bottom[1:0]
W=4
L=2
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
C {devices/lab_pin.sym} 1900 90 0 1 {name=l53 lab=bit1_mid}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l54 lab=iref}
C {devices/lab_pin.sym} 1900 120 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1900 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -120 0 0 {name=Mswitch1
W=1
L=0.5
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
C {devices/lab_pin.sym} 1900 -150 0 1 {name=l57 lab=gbias}
C {devices/lab_pin.sym} 1860 -120 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=l60 lab=bit1_drain}
T {2 units on b1, 0.5 um of width a unit} 2000 -140 0 0 0.2 0.2 {}
T {L 0.5 keeps the off leakage low} 2000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=Mbit0_top
W=32
L=1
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
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l61 lab=bit0_drain}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l64 lab=bit0_mid}
C {sky130_fd_pr/nfet_01v8.sym} 2340 120 0 0 {name=Mbit0_bottom
W=4
L=2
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
C {devices/lab_pin.sym} 2360 90 0 1 {name=l65 lab=bit0_mid}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 2360 120 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -120 0 0 {name=Mswitch0
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2360 -150 0 1 {name=l69 lab=gbias}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l70 lab=b0}
C {devices/lab_pin.sym} 2360 -120 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2360 -90 0 1 {name=l72 lab=bit0_drain}
T {1 unit on b0, 0.5 um of width a unit} 2460 -140 0 0 0.2 0.2 {}
T {L 0.5 keeps the off leakage low} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -120 0 0 {name=R1
L=\{rl\}
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 -150 0 1 {name=l73 lab=vrep}
C {devices/lab_pin.sym} 3300 -90 0 1 {name=l74 lab=gbias}
C {devices/lab_pin.sym} 3280 -120 0 0 {name=l75 lab=vss}
T {rl of 113.4 um (113 kohm) gives 15.8 mV a unit at 139 nA} 3340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 60 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l76 lab=gbias}
C {devices/lab_pin.sym} 3300 90 0 1 {name=l77 lab=vss}
T {32 x 32 um near 2 pF, an RF ground on gbias} 3340 50 0 0 0.2 0.2 {}
