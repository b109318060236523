v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {node coils: the line ends merged, each drain's capacitance absorbed (design/procedure.tcl)} 0 -420 0 0 0.3 0.3 {}
T {series caps: 1/(w Z) of Z14, Z23, Z34 at 2.3 GHz, squares from the MIM fit} 0 -390 0 0 0.3 0.3 {}
T {rail decoupling: 10 pF holds each coil's cold end at RF ground} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=d_m}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=d_p1}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=d_p2}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vdd_m}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vdd_p1}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vdd_p2}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=rf_out}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=vss}
C {coil.sym} 100 -200 0 0 {name=L1 L=5.752n}
T {L1 5.752 nH: Z14 line end with 0.25 pF of main drain} 130 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 lab=vdd_m}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 lab=d_m}
C {coil.sym} 100 -60 0 0 {name=L2 L=4.249n}
T {L2 4.249 nH: Z23 line end with 0.38 pF of peak-1 drain} 130 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l3 lab=vdd_p1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=d_p1}
C {coil.sym} 100 80 0 0 {name=L3 L=1.88n}
T {L3 1.88 nH: Z23 and Z34 line ends with 0.63 pF of peak-2 drain} 130 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 50 0 0 {name=l5 lab=vdd_p2}
C {devices/lab_pin.sym} 100 110 0 0 {name=l6 lab=d_p2}
C {coil.sym} 100 220 0 0 {name=L4 L=2.724n}
T {L4 2.724 nH: Z14 and Z34 line ends, holds rf_out at 0 V DC} 130 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 190 0 0 {name=l7 lab=rf_out}
C {devices/lab_pin.sym} 100 250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C14 model=cap_mim_m3_1 W=16.96 L=16.96 MF=1 spiceprefix=X}
T {C14 0.585 pF} 630 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l9 lab=d_m}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l10 lab=rf_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -60 0 0 {name=C23 model=cap_mim_m3_1 W=19.15 L=19.15 MF=1 spiceprefix=X}
T {C23 0.745 pF} 630 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l11 lab=d_p1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l12 lab=d_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 80 0 0 {name=C34 model=cap_mim_m3_1 W=24.06 L=24.06 MF=1 spiceprefix=X}
T {C34 1.173 pF} 630 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 50 0 0 {name=l13 lab=d_p2}
C {devices/lab_pin.sym} 600 110 0 0 {name=l14 lab=rf_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l15 lab=vdd_m}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -60 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l17 lab=vdd_p1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 80 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 50 0 0 {name=l19 lab=vdd_p2}
C {devices/lab_pin.sym} 900 110 0 0 {name=l20 lab=vss}
