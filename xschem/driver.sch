v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode class-A driver with a 55-ohm input termination} -400 -320 0 0 0.35 0.35 {}
N -400 0 -340 0 {lab=rf_in}
N -340 0 -280 0 {lab=rf_in}
N -280 0 -220 0 {lab=rf_in}
N -220 0 -100 0 {lab=rf_in}
N -40 0 40 0 {lab=gate}
N 40 0 100 0 {lab=gate}
N 40 0 40 30 {lab=gate}
N 40 90 40 150 {lab=idrv}
N 40 150 0 150 {lab=idrv}
N -40 150 0 150 {lab=idrv}
N -40 180 -40 150 {lab=idrv}
N -120 150 -40 150 {lab=idrv}
N 140 -60 140 -30 {lab=mid}
N -120 -90 60 -90 {lab=vcas_d}
N 60 -90 100 -90 {lab=vcas_d}
N 140 -150 140 -135 {lab=out}
N 140 -135 140 -120 {lab=out}
N 140 -135 300 -135 {lab=out}
N 140 -240 140 -210 {lab=vdd}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} 300 -135 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -120 150 0 0 {name=p3 lab=idrv}
C {devices/ipin.sym} -120 -90 0 0 {name=p4 lab=vcas_d}
C {devices/iopin.sym} 140 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 280 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -340 30 0 0 {name=Rterm1
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -340 60 0 0 {name=lt1 lab=vss}
C {devices/lab_pin.sym} -360 30 0 0 {name=lb1 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -280 30 0 0 {name=Rterm2
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 60 0 0 {name=lt2 lab=vss}
C {devices/lab_pin.sym} -300 30 0 0 {name=lb2 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -220 30 0 0 {name=Rterm3
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 60 0 0 {name=lt3 lab=vss}
C {devices/lab_pin.sym} -240 30 0 0 {name=lb3 lab=vss}
T {Rterm1 to 3: three 165-ohm units in parallel make the 55-ohm termination} -400 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -70 0 3 0 {name=Cinput model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {Cinput 4 pF: a few ohm against the gate} -110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 60 0 0 {name=Rbias
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l1 lab=vss}
T {Rbias 4.7 kohm: far above the termination} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=Mmirror
W=2.0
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
C {devices/lab_pin.sym} 0 210 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 0 180 0 1 {name=l3 lab=vss}
T {Mmirror: one 2.0 um finger against 120 of 2.5 um in Mamp, 15 mA from 100 uA} -200 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=Mamp
W=300
L=0.15
nf=120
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
C {devices/lab_pin.sym} 140 30 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 140 0 0 1 {name=l5 lab=vss}
T {Mamp: 120 fingers of 2.5 um, gm near 0.1 S at 15 mA} 170 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -90 0 0 {name=Mcascode
W=600
L=0.5
nf=60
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
C {devices/lab_pin.sym} 140 -90 0 1 {name=l6 lab=vss}
T {Mcascode: wide so mid sits near 0.9 V like the mirror drain, and takes the 6 V drain peak} 170 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -60 0 0 {name=Ccascode model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l7 lab=vss}
T {Ccascode 2 pF: local RF ground for the cascode gate} -110 -130 0 0 0.2 0.2 {}
C {coil.sym} 140 -180 0 0 {name=Lload L=4.3n}
T {Lload: resonates the drain with the splitter input at 2.4 GHz} 170 -200 0 0 0.2 0.2 {}
