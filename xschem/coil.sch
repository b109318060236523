v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q of 15 at 2.4 GHz, with the same series R at DC} 200 35 0 0 0.3 0.3 {}
N 100 -120 100 -80 {lab=p}
N 0 -120 100 -120 {lab=p}
N 100 -20 100 20 {lab=#net1}
N 100 80 100 120 {lab=m}
N 0 120 100 120 {lab=m}
C {devices/iopin.sym} 0 -120 0 1 {name=p1 lab=p}
C {devices/iopin.sym} 0 120 0 1 {name=p2 lab=m}
C {devices/ind.sym} 100 -50 0 0 {name=L1 value=\{L\} m=1}
C {devices/res.sym} 100 50 0 0 {name=R1 value=\{6.283185*2.4e9*L/15\} m=1}
