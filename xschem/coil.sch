v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q of 15 at 2.4 GHz, with the same series R at DC} 140 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=m}
C {devices/ind.sym} 100 -30 0 0 {name=L1 value=\{L\} m=1}
C {devices/res.sym} 100 30 0 0 {name=R1 value=\{6.283185*2.4e9*L/15\} m=1}
C {devices/lab_pin.sym} 100 -60 0 0 {name=p3 lab=p}
C {devices/lab_pin.sym} 100 0 0 0 {name=p4 lab=loss}
C {devices/lab_pin.sym} 100 60 0 0 {name=p5 lab=m}
