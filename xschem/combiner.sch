v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lumped high-pass Doherty combiner: series C of each line, node coils from the drain rails} -120 -480 0 0 0.35 0.35 {}
T {Values from design/procedure.tcl at 2.3 GHz, drain capacitance of the extracted core absorbed} -120 -450 0 0 0.25 0.25 {}
T {Centred at 2.3 GHz for equal back-off efficiency at 2.2 GHz (low MIM) and 2.6 GHz (high MIM)} -120 -425 0 0 0.25 0.25 {}
N -120 -200 0 -200 {lab=d_m}
N 0 -200 170 -200 {lab=d_m}
N 230 -200 400 -200 {lab=rf_out}
N 400 -200 400 0 {lab=rf_out}
N 0 -230 0 -200 {lab=d_m}
N 0 -320 0 -290 {lab=vdd_m}
N -120 -320 0 -320 {lab=vdd_m}
N 0 -320 80 -320 {lab=vdd_m}
N -120 0 0 0 {lab=d_p1}
N 0 0 30 0 {lab=d_p1}
N 90 0 200 0 {lab=d_p2}
N 200 0 230 0 {lab=d_p2}
N 290 0 400 0 {lab=rf_out}
N 400 0 520 0 {lab=rf_out}
N 0 0 0 30 {lab=d_p1}
N 0 90 0 140 {lab=vdd_p1}
N -120 140 0 140 {lab=vdd_p1}
N 0 140 80 140 {lab=vdd_p1}
N 200 0 200 30 {lab=d_p2}
N 200 90 200 140 {lab=vdd_p2}
N 200 140 280 140 {lab=vdd_p2}
N 200 140 200 220 {lab=vdd_p2}
N -120 220 200 220 {lab=vdd_p2}
N 400 0 400 30 {lab=rf_out}
C {devices/iopin.sym} -120 -200 0 1 {name=p1 lab=d_m}
C {devices/iopin.sym} -120 0 0 1 {name=p2 lab=d_p1}
C {devices/iopin.sym} 200 -40 0 1 {name=p3 lab=d_p2}
C {devices/iopin.sym} -120 -320 0 1 {name=p4 lab=vdd_m}
C {devices/iopin.sym} -120 140 0 1 {name=p5 lab=vdd_p1}
C {devices/iopin.sym} -120 220 0 1 {name=p6 lab=vdd_p2}
C {devices/iopin.sym} 520 0 0 0 {name=p7 lab=rf_out}
C {devices/iopin.sym} -120 320 0 1 {name=p8 lab=vss}
N 200 -40 200 0 {lab=d_p2}
C {coil.sym} 0 -260 0 0 {name=L1 L=5.083n}
T {L1: Z14 line end, 0.36 pF of main drain} 20 -280 0 0 0.2 0.2 {}
C {coil.sym} 0 60 0 0 {name=L2 L=3.491n}
T {L2: Z23 line end, 0.63 pF of peak-1 drain} -150 40 0 0 0.2 0.2 {}
C {coil.sym} 200 60 0 0 {name=L3 L=1.642n}
T {L3: Z23 and Z34 line ends, 1.0 pF of peak-2 drain} 220 40 0 0 0.2 0.2 {}
C {coil.sym} 400 60 0 0 {name=L4 L=2.724n}
T {L4: Z14 and Z34 line ends, rf_out at 0 V DC} 420 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 90 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 3 0 {name=C14 model=cap_mim_m3_1 W=16.96 L=16.96 MF=1 spiceprefix=X}
T {C14 0.585 pF: 1/(w Z14)} 170 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 3 0 {name=C23 model=cap_mim_m3_1 W=19.15 L=19.15 MF=1 spiceprefix=X}
T {C23 0.745 pF: 1/(w Z23)} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 3 0 {name=C34 model=cap_mim_m3_1 W=24.06 L=24.06 MF=1 spiceprefix=X}
T {C34 1.173 pF: 1/(w Z34)} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -290 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 170 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 170 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l4 lab=vss}
T {C1 to C3: 10 pF each holds a coil's cold end at RF ground} 100 240 0 0 0.2 0.2 {}
