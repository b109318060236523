v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -800 -360 0 0 {name=p2 lab=g_m}
C {devices/opin.sym} -800 -320 0 0 {name=p3 lab=g_p1}
C {devices/opin.sym} -800 -280 0 0 {name=p4 lab=g_p2}
C {devices/iopin.sym} -800 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -200 0 0 {name=Cseries model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l2 lab=common}
T {steps the 30 ohm common node up to 180 ohm at the drain} -240 -210 0 0 0.2 0.2 {}
C {coil.sym} -300 0 0 0 {name=Lshunt L=1.5n}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l3 lab=common}
C {devices/lab_pin.sym} -300 30 0 0 {name=l4 lab=vss}
T {tunes the common node and holds it at 0 V} -240 -10 0 0 0.2 0.2 {}
C {coil.sym} 700 -200 0 0 {name=Lpeak2 L=1.52n}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l5 lab=common}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l6 lab=peak2_arm}
T {series resonant with Cpeak2, so g_p2 follows the common node} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Cpeak2 model=cap_mim_m3_1 W=37.93 L=37.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 lab=peak2_arm}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 lab=g_p2}
T {2.9 pF keeps the 300 ohm feed below 2 ns at ss_hot} 760 -10 0 0 0.2 0.2 {}
C {coil.sym} 1600 -200 0 0 {name=Lmain L=7.28n}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l9 lab=common}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l10 lab=main_arm}
T {leaves the arm 11 ohm capacitive, main at 0.93 of peak-2} 1660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cmain model=cap_mim_m3_1 W=16.43 L=16.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l11 lab=main_arm}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l12 lab=g_m}
T {0.55 pF against the 0.45 pF gate, so the MIM corner moves main like the peaks} 1660 -10 0 0 0.2 0.2 {}
C {coil.sym} 700 300 0 0 {name=Llag L=6.9n}
C {devices/lab_pin.sym} 700 270 0 1 {name=l13 lab=common}
C {devices/lab_pin.sym} 700 330 0 1 {name=l14 lab=lag}
T {with the lag node, 90 deg and a gain of 1.2} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 500 0 0 {name=Rdamp
L=2.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l15 lab=lag}
C {devices/lab_pin.sym} -300 530 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -320 500 0 0 {name=l17 lab=vss}
T {192 ohm holds the peak-1 phase within 8 deg while its gate capacitance grows with drive} -240 490 0 0 0.2 0.2 {}
C {coil.sym} 700 500 0 0 {name=Lpeak1 L=5.17n}
C {devices/lab_pin.sym} 700 470 0 1 {name=l18 lab=lag}
C {devices/lab_pin.sym} 700 530 0 1 {name=l19 lab=peak1_arm}
T {series resonant with Cpeak1, so g_p1 follows the lag node} 760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=Cpeak1 model=cap_mim_m3_1 W=20.47 L=20.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l20 lab=peak1_arm}
C {devices/lab_pin.sym} 700 730 0 1 {name=l21 lab=g_p1}
T {0.85 pF keeps the 1 kohm feed near 1.5 ns} 760 690 0 0 0.2 0.2 {}
