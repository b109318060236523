v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-way splitter: an L-match to a common node, series-resonant arms to each gate} -400 -480 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 500 -300 0 0 {name=p2 lab=g_m}
C {devices/opin.sym} 500 300 0 0 {name=p3 lab=g_p1}
C {devices/opin.sym} 500 0 0 0 {name=p4 lab=g_p2}
C {devices/iopin.sym} -400 160 0 1 {name=p5 lab=vss}
N -400 0 -330 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 3 0 {name=Cseries model=cap_mim_m3_1 W=21.8 L=21.8 MF=1 spiceprefix=X}
T {with Lshunt, steps the common node up at the drain, centred between the MIM corners} -360 -60 0 0 0.2 0.2 {}
N -270 0 -100 0 {}
N -200 0 -200 30 {}
C {coil.sym} -200 60 0 0 {name=Lshunt L=1.25n}
C {devices/lab_pin.sym} -200 90 0 0 {name=l1 lab=vss}
T {tunes the common node to the gates at full swing,} -360 110 0 0 0.2 0.2 {}
T {with the drawn gate wiring, and holds it at 0 V} -360 130 0 0 0.2 0.2 {}
N -100 -300 -100 300 {}
N -100 -300 -30 -300 {}
C {coil.sym} 0 -300 3 0 {name=Lmain L=7.28n}
T {leaves the arm 11 ohm capacitive, main at 0.93 of peak-2} -60 -360 0 0 0.2 0.2 {}
N 30 -300 170 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 3 0 {name=Cmain model=cap_mim_m3_1 W=16.43 L=16.43 MF=1 spiceprefix=X}
T {0.55 pF against the 0.45 pF gate, so the MIM corner moves main like the peaks} 150 -260 0 0 0.2 0.2 {}
N 230 -300 500 -300 {}
N -100 0 -30 0 {}
C {coil.sym} 0 0 3 0 {name=Lpeak2 L=1.52n}
T {series resonant with Cpeak2, so g_p2 follows the common node} -60 -60 0 0 0.2 0.2 {}
N 30 0 170 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 3 0 {name=Cpeak2 model=cap_mim_m3_1 W=37.93 L=37.93 MF=1 spiceprefix=X}
T {2.9 pF keeps the 300 ohm feed below 2 ns at ss_hot} 150 40 0 0 0.2 0.2 {}
N 230 0 500 0 {}
N -100 300 -30 300 {}
C {coil.sym} 0 300 3 0 {name=Llag L=5.2n}
T {tunes the lag node to the gate at mid drive, so g_p1 stays near -90 deg} -60 240 0 0 0.2 0.2 {}
N 30 300 170 300 {}
N 100 300 100 330 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 360 0 0 {name=Rdamp
L=1.54
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 100 390 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 360 0 0 {name=l3 lab=vss}
T {80 ohm brings the loaded Q near 1, so the growing gate} -60 420 0 0 0.2 0.2 {}
T {capacitance moves g_p1 by 16 deg at most} -60 440 0 0 0.2 0.2 {}
T {two strips, since the end contacts of one give 73 ohm} -60 460 0 0 0.2 0.2 {}
C {coil.sym} 200 300 3 0 {name=Lpeak1 L=5.17n}
T {series resonant with Cpeak1, so g_p1 follows the lag node} 150 240 0 0 0.2 0.2 {}
N 230 300 370 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 3 0 {name=Cpeak1 model=cap_mim_m3_1 W=20.47 L=20.47 MF=1 spiceprefix=X}
T {0.85 pF keeps the 1 kohm feed near 1.5 ns} 330 340 0 0 0.2 0.2 {}
N 430 300 500 300 {}
