v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -1480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -1140 0 1 {name=p2 lab=vss}
C {devices/opin.sym} -600 1120 0 0 {name=p3 lab=ibias_m}
C {devices/opin.sym} -140 1120 0 0 {name=p4 lab=ibias_p1}
C {devices/opin.sym} 320 1120 0 0 {name=p5 lab=ibias_p2}
C {devices/opin.sym} -600 1420 0 0 {name=p6 lab=idac1}
C {devices/opin.sym} -140 1420 0 0 {name=p7 lab=idac2}
C {devices/opin.sym} 320 1420 0 0 {name=p8 lab=idrv}
C {devices/opin.sym} 100 1960 0 0 {name=p9 lab=vcas_d}
C {devices/opin.sym} 100 1830 0 0 {name=p10 lab=vcas_m}
C {devices/opin.sym} 200 2340 0 0 {name=p11 lab=vcas_p}
T {Cascode bias} -1000 -1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -1420 0 0 {name=M1
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -1420 0 1 {name=l1 lab=vdd}
T {M1: unit PMOS, so pcas tracks the mirror Vsg} -650 -1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -780 -1300 0 0 {name=R1
W=0.69
L=106
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -800 -1300 0 0 {name=l2 lab=vss}
T {R1: 50k drops 0.45 V, the Vds of every mirror PMOS} -650 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -780 -1200 0 0 {name=R2
W=0.69
L=331
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -800 -1200 0 0 {name=l3 lab=vss}
T {R2: 156k, about 10 uA at 3.3 V} -650 -1210 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -860 -1250 0 0 {name=l4 lab=pcas}
N -1000 -1480 -780 -1480 {lab=vdd}
N -780 -1480 -780 -1450 {lab=vdd}
N -820 -1420 -860 -1420 {lab=#net1}
N -860 -1420 -860 -1360 {lab=#net1}
N -860 -1360 -780 -1360 {lab=#net1}
N -780 -1390 -780 -1360 {lab=#net1}
N -780 -1360 -780 -1330 {lab=#net1}
N -780 -1270 -780 -1250 {lab=pcas}
N -780 -1250 -780 -1230 {lab=pcas}
N -860 -1250 -780 -1250 {lab=pcas}
N -780 -1170 -780 -1140 {lab=vss}
N -1000 -1140 -780 -1140 {lab=vss}
T {Keep every pfet_g5v0d10v5 at L 1 or at L 4 and above. Between these lengths the ss model
of the kit sends up to 90% of the drain current into the body.} -1000 -1060 0 0 0.25 0.25 {}
T {Start-up} -100 -1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1400 0 0 {name=M14
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l6 lab=pgate_ptat}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l7 lab=vdd}
T {M14: unit, conducts once the PTAT core runs} 140 -1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1300 0 0 {name=M15
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l8 lab=pgate_ctat}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l9 lab=vdd}
T {M15: unit in series, so both loops must run} 140 -1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1200 0 0 {name=M16
W=0.5
L=20
nf=1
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
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l10 lab=pcas}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l12 lab=vss}
T {M16: weak pull-down, 0.2 to 1.2 uA} 140 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1400 0 0 {name=M17
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=l97 lab=ngate_ptat}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l98 lab=startup_sense}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=l100 lab=vdd}
T {M17: kicks the PTAT core, off at a Vsg of about 15 mV once both loops run} 940 -1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1250 0 0 {name=M18
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1220 0 1 {name=l13 lab=ngate_ctat}
C {devices/lab_pin.sym} 820 -1280 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 820 -1250 0 1 {name=l15 lab=vdd}
T {M18: kicks the Vbe loop} 940 -1260 0 0 0.25 0.25 {}
N 20 -1370 20 -1330 {lab=#net2}
N 20 -1270 20 -1250 {lab=startup_sense}
N 20 -1250 20 -1230 {lab=startup_sense}
N 20 -1250 760 -1250 {lab=startup_sense}
N 760 -1400 760 -1250 {lab=startup_sense}
N 760 -1400 780 -1400 {lab=startup_sense}
N 760 -1250 780 -1250 {lab=startup_sense}
T {PTAT core} -1000 -870 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -720 0 1 {name=M2
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -620 -720 0 0 {name=l16 lab=vdd}
T {M2: unit of 10 uA, knee near 0.3 V} -750 -730 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -620 0 1 {name=M3
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -620 0 1 {name=l17 lab=pcas}
C {devices/lab_pin.sym} -620 -620 0 0 {name=l18 lab=vdd}
T {M3: cascode, holds both branches at one Vds} -750 -630 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 -500 0 1 {name=M6
W=40
L=4
nf=4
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
C {devices/lab_pin.sym} -620 -500 0 0 {name=l19 lab=vss}
T {M6: matched pair, W 40 L 4 keeps the offset small against 55 mV} -750 -510 0 1 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} -600 -380 0 1 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {Q1: one unit} -750 -390 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -720 0 0 {name=M4
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -720 0 1 {name=l20 lab=vdd}
T {M4: unit of 10 uA} -130 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -620 0 0 {name=M5
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -620 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} -280 -620 0 1 {name=l22 lab=vdd}
T {M5: cascode, diode taken below it for a wide swing} -130 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -500 0 0 {name=M7
W=40
L=4
nf=4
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
C {devices/lab_pin.sym} -280 -500 0 1 {name=l23 lab=vss}
T {M7: same as M6} -130 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -280 -400 0 1 {name=R3
W=1.41
L=22.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -260 -400 0 1 {name=l24 lab=vss}
T {R3: 5.2k sets 10 uA, so idrv is ten units} -130 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} -300 -300 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
T {Q2: m 8 gives VT ln 8 across R3} -130 -310 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -700 -780 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -540 -720 0 1 {name=l26 lab=pgate_ptat}
C {devices/lab_pin.sym} -450 -500 0 1 {name=l27 lab=ngate_ptat}
C {devices/lab_pin.sym} -700 -220 0 0 {name=l28 lab=vss}
N -700 -780 -620 -780 {lab=vdd}
N -620 -780 -280 -780 {lab=vdd}
N -620 -780 -620 -750 {lab=vdd}
N -280 -780 -280 -750 {lab=vdd}
N -620 -690 -620 -650 {lab=#net3}
N -280 -690 -280 -650 {lab=#net4}
N -580 -720 -540 -720 {lab=pgate_ptat}
N -540 -720 -400 -720 {lab=pgate_ptat}
N -400 -720 -320 -720 {lab=pgate_ptat}
N -400 -720 -400 -560 {lab=pgate_ptat}
N -400 -560 -280 -560 {lab=pgate_ptat}
N -280 -590 -280 -560 {lab=pgate_ptat}
N -280 -560 -280 -530 {lab=pgate_ptat}
N -620 -590 -620 -560 {lab=ngate_ptat}
N -620 -560 -620 -530 {lab=ngate_ptat}
N -620 -560 -540 -560 {lab=ngate_ptat}
N -540 -560 -540 -500 {lab=ngate_ptat}
N -580 -500 -540 -500 {lab=ngate_ptat}
N -540 -500 -450 -500 {lab=ngate_ptat}
N -450 -500 -320 -500 {lab=ngate_ptat}
N -620 -470 -620 -410 {lab=#net5}
N -280 -470 -280 -430 {lab=#net6}
N -280 -370 -280 -330 {lab=#net7}
N -620 -350 -620 -220 {lab=vss}
N -580 -380 -560 -380 {lab=vss}
N -560 -380 -560 -220 {lab=vss}
N -320 -300 -340 -300 {lab=vss}
N -340 -300 -340 -220 {lab=vss}
N -280 -270 -280 -220 {lab=vss}
N -700 -220 -620 -220 {lab=vss}
N -620 -220 -560 -220 {lab=vss}
N -560 -220 -340 -220 {lab=vss}
N -340 -220 -280 -220 {lab=vss}
T {Vbe current} 300 -870 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -720 0 1 {name=M8
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -720 0 0 {name=l29 lab=vdd}
T {M8: unit, as in the PTAT core} 650 -730 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -620 0 1 {name=M9
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l30 lab=pcas}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l31 lab=vdd}
T {M9: cascode} 650 -630 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -500 0 1 {name=M12
W=40
L=4
nf=4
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
C {devices/lab_pin.sym} 780 -500 0 0 {name=l32 lab=vss}
T {M12: matched pair copies the Q3 emitter onto R4} 650 -510 0 1 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 -380 0 1 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {Q3: one unit} 650 -390 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -720 0 0 {name=M10
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l33 lab=vdd}
T {M10: unit} 1270 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -620 0 0 {name=M11
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -620 0 0 {name=l34 lab=pcas}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l35 lab=vdd}
T {M11: cascode} 1270 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -500 0 0 {name=M13
W=40
L=4
nf=4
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
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l36 lab=vss}
T {M13: same as M12} 1270 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -400 0 1 {name=R4
W=0.69
L=158.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l37 lab=vss}
T {R4: 74.8k, Vbe share that flattens I_u over temperature} 1270 -410 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 700 -780 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 860 -720 0 1 {name=l39 lab=pgate_ctat}
C {devices/lab_pin.sym} 950 -500 0 1 {name=l40 lab=ngate_ctat}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l41 lab=vss}
N 700 -780 780 -780 {lab=vdd}
N 780 -780 1120 -780 {lab=vdd}
N 780 -780 780 -750 {lab=vdd}
N 1120 -780 1120 -750 {lab=vdd}
N 780 -690 780 -650 {lab=#net8}
N 1120 -690 1120 -650 {lab=#net9}
N 820 -720 860 -720 {lab=pgate_ctat}
N 860 -720 1000 -720 {lab=pgate_ctat}
N 1000 -720 1080 -720 {lab=pgate_ctat}
N 1000 -720 1000 -560 {lab=pgate_ctat}
N 1000 -560 1120 -560 {lab=pgate_ctat}
N 1120 -590 1120 -560 {lab=pgate_ctat}
N 1120 -560 1120 -530 {lab=pgate_ctat}
N 780 -590 780 -560 {lab=ngate_ctat}
N 780 -560 780 -530 {lab=ngate_ctat}
N 780 -560 860 -560 {lab=ngate_ctat}
N 860 -560 860 -500 {lab=ngate_ctat}
N 820 -500 860 -500 {lab=ngate_ctat}
N 860 -500 950 -500 {lab=ngate_ctat}
N 950 -500 1080 -500 {lab=ngate_ctat}
N 780 -470 780 -410 {lab=#net10}
N 1120 -470 1120 -430 {lab=#net11}
N 780 -350 780 -220 {lab=vss}
N 820 -380 840 -380 {lab=vss}
N 840 -380 840 -220 {lab=vss}
N 1120 -370 1120 -220 {lab=vss}
N 700 -220 780 -220 {lab=vss}
N 780 -220 840 -220 {lab=vss}
N 840 -220 1120 -220 {lab=vss}
T {Unit current} -1000 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 220 0 0 {name=M19
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 220 0 0 {name=l42 lab=pgate_ptat}
C {devices/lab_pin.sym} -680 220 0 1 {name=l43 lab=vdd}
T {M19: one PTAT unit} -840 210 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 320 0 0 {name=M20
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 320 0 0 {name=l44 lab=pcas}
C {devices/lab_pin.sym} -680 320 0 1 {name=l45 lab=vdd}
T {M20: cascode} -840 310 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 220 0 0 {name=M21
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -440 220 0 0 {name=l46 lab=pgate_ctat}
C {devices/lab_pin.sym} -400 220 0 1 {name=l47 lab=vdd}
T {M21: one Vbe unit} -290 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 320 0 0 {name=M22
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -440 320 0 0 {name=l48 lab=pcas}
C {devices/lab_pin.sym} -400 320 0 1 {name=l49 lab=vdd}
T {M22: cascode} -290 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 540 0 1 {name=M23
W=40
L=4
nf=4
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
C {devices/lab_pin.sym} -400 540 0 0 {name=l50 lab=vss}
T {M23: sum diode, PTAT and Vbe shares} -510 530 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 540 0 0 {name=M24
W=40.51
L=4
nf=4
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
C {devices/lab_pin.sym} 60 540 0 1 {name=l51 lab=vss}
T {M24: W 40.51 sets I_u to 40.0 uA at tt} 170 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 440 0 0 {name=M25
W=40
L=2
nf=4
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
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=ngate_ptat}
C {devices/lab_pin.sym} 60 440 0 1 {name=l53 lab=vss}
T {M25: cascode on ngate_ptat holds M24 near the Vds of M23} 170 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 220 0 0 {name=M26
W=80
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 60 220 0 1 {name=l54 lab=vdd}
T {M26: two units, 20 uA} 170 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 320 0 0 {name=M27
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 0 {name=l55 lab=pcas}
C {devices/lab_pin.sym} 60 320 0 1 {name=l56 lab=vdd}
T {M27: cascode} 170 310 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -760 160 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -60 380 0 0 {name=l58 lab=pgate_unit}
C {devices/lab_pin.sym} -760 620 0 0 {name=l59 lab=vss}
N -760 160 -680 160 {lab=vdd}
N -680 160 -400 160 {lab=vdd}
N -400 160 60 160 {lab=vdd}
N -680 160 -680 190 {lab=vdd}
N -400 160 -400 190 {lab=vdd}
N 60 160 60 190 {lab=vdd}
N -680 250 -680 290 {lab=#net12}
N -400 250 -400 290 {lab=#net13}
N 60 250 60 290 {lab=#net14}
N -680 350 -680 380 {lab=#net15}
N -680 380 -400 380 {lab=#net15}
N -400 350 -400 380 {lab=#net15}
N -400 380 -400 480 {lab=#net15}
N -400 480 -400 510 {lab=#net15}
N -400 480 -340 480 {lab=#net15}
N -340 480 -340 540 {lab=#net15}
N -360 540 -340 540 {lab=#net15}
N -340 540 20 540 {lab=#net15}
N 60 350 60 380 {lab=pgate_unit}
N 60 380 60 410 {lab=pgate_unit}
N 60 380 -60 380 {lab=pgate_unit}
N -60 380 -60 220 {lab=pgate_unit}
N -60 220 20 220 {lab=pgate_unit}
N 60 470 60 510 {lab=#net16}
N -400 570 -400 620 {lab=vss}
N 60 570 60 620 {lab=vss}
N -760 620 -400 620 {lab=vss}
N -400 620 60 620 {lab=vss}
T {Outputs} -1000 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 960 0 0 {name=M28
W=160
L=4
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 960 0 0 {name=l60 lab=pgate_unit}
C {devices/lab_pin.sym} -680 960 0 1 {name=l61 lab=vdd}
T {M28: four units, 40 uA} -570 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 1060 0 0 {name=M29
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 1060 0 0 {name=l62 lab=pcas}
C {devices/lab_pin.sym} -680 1060 0 1 {name=l63 lab=vdd}
T {M29: cascode} -570 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 960 0 0 {name=M30
W=160
L=4
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -260 960 0 0 {name=l64 lab=pgate_unit}
C {devices/lab_pin.sym} -220 960 0 1 {name=l65 lab=vdd}
T {M30: four units, 40 uA} -110 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 1060 0 0 {name=M31
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -260 1060 0 0 {name=l66 lab=pcas}
C {devices/lab_pin.sym} -220 1060 0 1 {name=l67 lab=vdd}
T {M31: cascode} -110 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 960 0 0 {name=M32
W=160
L=4
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 960 0 0 {name=l68 lab=pgate_unit}
C {devices/lab_pin.sym} 240 960 0 1 {name=l69 lab=vdd}
T {M32: four units, 40 uA} 350 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1060 0 0 {name=M33
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l70 lab=pcas}
C {devices/lab_pin.sym} 240 1060 0 1 {name=l71 lab=vdd}
T {M33: cascode} 350 1050 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -760 900 0 0 {name=l72 lab=vdd}
N -760 900 -680 900 {lab=vdd}
N -680 900 -220 900 {lab=vdd}
N -220 900 240 900 {lab=vdd}
N -680 900 -680 930 {lab=vdd}
N -220 900 -220 930 {lab=vdd}
N 240 900 240 930 {lab=vdd}
N -680 990 -680 1030 {lab=#net17}
N -220 990 -220 1030 {lab=#net18}
N 240 990 240 1030 {lab=#net19}
N -680 1090 -680 1120 {lab=ibias_m}
N -680 1120 -600 1120 {lab=ibias_m}
N -220 1090 -220 1120 {lab=ibias_p1}
N -220 1120 -140 1120 {lab=ibias_p1}
N 240 1090 240 1120 {lab=ibias_p2}
N 240 1120 320 1120 {lab=ibias_p2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 1260 0 0 {name=M34
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 1260 0 0 {name=l73 lab=pgate_unit}
C {devices/lab_pin.sym} -680 1260 0 1 {name=l74 lab=vdd}
T {M34: one unit, 10 uA} -570 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 1360 0 0 {name=M35
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -720 1360 0 0 {name=l75 lab=pcas}
C {devices/lab_pin.sym} -680 1360 0 1 {name=l76 lab=vdd}
T {M35: cascode} -570 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 1260 0 0 {name=M36
W=40
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -260 1260 0 0 {name=l77 lab=pgate_unit}
C {devices/lab_pin.sym} -220 1260 0 1 {name=l78 lab=vdd}
T {M36: one unit, 10 uA} -110 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 1360 0 0 {name=M37
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -260 1360 0 0 {name=l79 lab=pcas}
C {devices/lab_pin.sym} -220 1360 0 1 {name=l80 lab=vdd}
T {M37: cascode} -110 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1260 0 0 {name=M38
W=400
L=4
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 1260 0 0 {name=l81 lab=pgate_ptat}
C {devices/lab_pin.sym} 240 1260 0 1 {name=l82 lab=vdd}
T {M38: ten PTAT units, 100 uA} 350 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1360 0 0 {name=M39
W=400
L=1
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 1360 0 0 {name=l83 lab=pcas}
C {devices/lab_pin.sym} 240 1360 0 1 {name=l84 lab=vdd}
T {M39: cascode} 350 1350 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -760 1200 0 0 {name=l85 lab=vdd}
N -760 1200 -680 1200 {lab=vdd}
N -680 1200 -220 1200 {lab=vdd}
N -220 1200 240 1200 {lab=vdd}
N -680 1200 -680 1230 {lab=vdd}
N -220 1200 -220 1230 {lab=vdd}
N 240 1200 240 1230 {lab=vdd}
N -680 1290 -680 1330 {lab=#net20}
N -220 1290 -220 1330 {lab=#net21}
N 240 1290 240 1330 {lab=#net22}
N -680 1390 -680 1420 {lab=idac1}
N -680 1420 -600 1420 {lab=idac1}
N -220 1390 -220 1420 {lab=idac2}
N -220 1420 -140 1420 {lab=idac2}
N 240 1390 240 1420 {lab=idrv}
N 240 1420 320 1420 {lab=idrv}
T {Cascode voltages} -1000 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 1760 0 0 {name=M40
W=2400
L=4
nf=240
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -620 1760 0 0 {name=l86 lab=pgate_ptat}
C {devices/lab_pin.sym} -580 1760 0 1 {name=l87 lab=vdd}
T {M40: sixty PTAT units, no room for a cascode at 3.0 V} -740 1750 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 1760 0 0 {name=M41
W=3360
L=4
nf=336
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1760 0 0 {name=l88 lab=pgate_ctat}
C {devices/lab_pin.sym} -240 1760 0 1 {name=l89 lab=vdd}
T {M41: eighty-four Vbe units, the mix cancels the resistor TC.
With M40 the string carries 1.44 mA, so that vcas_m
sees about 0.4 kohm down to the node that M42 holds.} -130 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -480 1900 0 0 {name=R5
W=1.41
L=4.22
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} -500 1900 0 0 {name=l90 lab=vss}
T {R5: six 1.25k in parallel, 0.3 V step} -570 1890 0 1 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -480 2020 0 0 {name=R6
W=1.41
L=4.22
model=res_high_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} -500 2020 0 0 {name=l91 lab=vss}
T {R6: six 1.25k in parallel, 0.3 V step} -570 2010 0 1 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -480 2260 0 0 {name=R7
W=1.41
L=31.2
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} -500 2260 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} -480 2290 0 0 {name=l93 lab=vss}
T {R7: eight 7.47k in parallel, a 2.03 mA sink that takes
the string's 1.44 mA and the 0.6 mA of M42} -570 2250 0 1 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1860 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} -300 1890 0 0 {name=l94 lab=vss}
T {C1: three 30 um squares, 5.4 pF. More capacitance here slows
the recovery more than it shrinks the main's step.} -190 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1990 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} -300 2020 0 0 {name=l95 lab=vss}
T {C2: 5.4 pF, likewise} -190 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 2230 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} -300 2260 0 0 {name=l96 lab=vss}
T {C5: 16.3 pF. With R8 it keeps the 0.5 V of RF ripple on vcas_p
off the source of M42, which would rectify it and lift vcas_p by 0.1 V.} -270 2245 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 2260 0 0 {name=R8
W=1.41
L=4.22
model=res_high_po
spiceprefix=X
mult=12}
C {devices/lab_pin.sym} 20 2260 0 0 {name=l116 lab=vss}
T {R8: twelve 1.25k in parallel, 104 ohm,
so vcas_p refills from C5 in about 2 ns} 80 2250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2370 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 120 2400 0 0 {name=l117 lab=vss}
T {C3: 10.9 pF carries the first
nanosecond of the peaks' draw} 160 2385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -60 2120 0 0 {name=M42
W=1200
L=1
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 2120 0 0 {name=l102 lab=ngate_vcas}
C {devices/lab_pin.sym} -40 2090 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} -40 2120 0 1 {name=l104 lab=vss}
T {M42: native follower holds vcas_p, 0.6 mA at 5 uA a finger
gives gm near 15 mS. A g5v0d10v5 follower would need
its gate above vdd at 3.0 V.} 0 2100 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -660 1700 0 0 {name=l101 lab=vdd}
N -660 1700 -580 1700 {lab=vdd}
N -580 1700 -240 1700 {lab=vdd}
N -580 1700 -580 1730 {lab=vdd}
N -240 1700 -240 1730 {lab=vdd}
N -580 1790 -580 1830 {lab=vcas_m}
N -240 1790 -240 1830 {lab=vcas_m}
N -580 1830 -480 1830 {lab=vcas_m}
N -480 1830 -300 1830 {lab=vcas_m}
N -480 1830 -480 1870 {lab=vcas_m}
N -300 1830 -240 1830 {lab=vcas_m}
N -240 1830 100 1830 {lab=vcas_m}
N -480 1930 -480 1960 {lab=vcas_d}
N -480 1960 -480 1990 {lab=vcas_d}
N -480 1960 -300 1960 {lab=vcas_d}
N -300 1960 100 1960 {lab=vcas_d}
N -480 2050 -480 2200 {lab=follower_p}
N -480 2200 -480 2230 {lab=follower_p}
N -480 2200 -300 2200 {lab=follower_p}
N -300 2200 -160 2200 {lab=follower_p}
N -160 2200 -40 2200 {lab=follower_p}
C {devices/lab_wire.sym} -160 2200 0 0 {name=l118 sig_type=std_logic lab=follower_p}
N -40 2200 40 2200 {lab=follower_p}
N -40 2150 -40 2200 {lab=follower_p}
N 40 2200 40 2230 {lab=follower_p}
N 40 2290 40 2340 {lab=vcas_p}
N 40 2340 120 2340 {lab=vcas_p}
N 120 2340 200 2340 {lab=vcas_p}
T {Follower gate} 400 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1760 0 0 {name=M44
W=100
L=4
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l105 lab=pgate_ptat}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l106 lab=vdd}
T {M44: 2.5 PTAT units} 440 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1760 0 0 {name=M45
W=140
L=4
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l107 lab=pgate_ctat}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l108 lab=vdd}
T {M45: 3.5 Vbe units, the string's mix at 60 uA} 760 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 560 1920 0 0 {name=M43
W=120
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1920 0 1 {name=l109 lab=vss}
T {M43: replica of M42, a tenth of its width at 60 uA,
so that both run at one density and one body bias} 620 1930 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 580 1980 3 0 {name=l110 sig_type=std_logic lab=vcas_replica}
C {sky130_fd_pr/res_high_po.sym} 580 2040 0 0 {name=R9
W=1.41
L=135.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 2040 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 580 2070 0 0 {name=l112 lab=vss}
T {R9: 31.7k, 1.9 V at 60 uA} 620 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1860 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 820 1890 0 0 {name=l113 lab=vss}
T {C4: 3.6 pF against the gate charge
that M42 moves during a dip} 860 1870 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l114 lab=ngate_vcas}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l115 lab=vdd}
N 340 1700 420 1700 {lab=vdd}
N 420 1700 720 1700 {lab=vdd}
N 420 1700 420 1730 {lab=vdd}
N 720 1700 720 1730 {lab=vdd}
N 420 1790 420 1830 {lab=ngate_vcas}
N 720 1790 720 1830 {lab=ngate_vcas}
N 420 1830 580 1830 {lab=ngate_vcas}
N 580 1830 720 1830 {lab=ngate_vcas}
N 720 1830 820 1830 {lab=ngate_vcas}
N 820 1830 900 1830 {lab=ngate_vcas}
N 580 1830 580 1860 {lab=ngate_vcas}
N 580 1860 580 1890 {lab=ngate_vcas}
N 520 1860 580 1860 {lab=ngate_vcas}
N 520 1860 520 1920 {lab=ngate_vcas}
N 520 1920 540 1920 {lab=ngate_vcas}
N 580 1950 580 1980 {lab=vcas_replica}
N 580 1980 580 2010 {lab=vcas_replica}
