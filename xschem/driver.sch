v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} -800 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -800 -320 0 0 {name=p3 lab=idrv}
C {devices/ipin.sym} -800 -280 0 0 {name=p4 lab=vcas_d}
C {devices/iopin.sym} -800 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 -200 0 0 {name=Rterm1
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -220 -200 0 0 {name=Rterm2
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 -230 0 0 {name=l4 lab=rf_in}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -140 -200 0 0 {name=Rterm3
L=1.63
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 -230 0 0 {name=l7 lab=rf_in}
C {devices/lab_pin.sym} -140 -170 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l9 lab=vss}
T {three in parallel make the 55 ohm termination} -80 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=Cinput model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l10 lab=rf_in}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l11 lab=gate}
T {4 pF, a few ohm against the gate} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=Rbias
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l12 lab=idrv}
C {devices/lab_pin.sym} 700 30 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 680 0 0 1 {name=l14 lab=vss}
T {4.7 kohm, far above the termination} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=Mmirror
W=2.5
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
C {devices/lab_pin.sym} -280 170 0 0 {name=l15 lab=idrv}
C {devices/lab_pin.sym} -320 200 0 0 {name=l16 lab=idrv}
C {devices/lab_pin.sym} -280 230 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -280 200 0 0 {name=l18 lab=vss}
T {one 2.5 um finger against 120 in Mamp, 12.2 mA from 100 uA} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mamp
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 680 200 0 1 {name=l20 lab=gate}
C {devices/lab_pin.sym} 720 230 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l22 lab=vss}
T {120 fingers of 2.5 um, gm near 0.1 S at 12 mA} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=Mcascode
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 680 400 0 1 {name=l24 lab=vcas_d}
C {devices/lab_pin.sym} 720 430 0 1 {name=l25 lab=mid}
C {devices/lab_pin.sym} 720 400 0 1 {name=l26 lab=vss}
T {wide so mid sits near 0.9 V like the mirror drain, and takes the 6 V drain peak} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 400 0 0 {name=Ccascode model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 370 0 0 {name=l27 lab=vcas_d}
C {devices/lab_pin.sym} -300 430 0 0 {name=l28 lab=vss}
T {2 pF local RF ground for the cascode gate} -240 390 0 0 0.2 0.2 {}
C {coil.sym} 700 600 0 0 {name=Lload L=4.3n}
C {devices/lab_pin.sym} 700 570 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 630 0 1 {name=l30 lab=out}
T {resonates the drain with the splitter input at 2.4 GHz} 760 590 0 0 0.2 0.2 {}
