v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -1400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -1360 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -1200 -1320 0 0 {name=p3 lab=ibias_m}
C {devices/opin.sym} -1200 -1280 0 0 {name=p4 lab=ibias_p1}
C {devices/opin.sym} -1200 -1240 0 0 {name=p5 lab=ibias_p2}
C {devices/opin.sym} -1200 -1200 0 0 {name=p6 lab=idac1}
C {devices/opin.sym} -1200 -1160 0 0 {name=p7 lab=idac2}
C {devices/opin.sym} -1200 -1120 0 0 {name=p8 lab=idrv}
C {devices/opin.sym} -1200 -1080 0 0 {name=p9 lab=vcas_d}
C {devices/opin.sym} -1200 -1040 0 0 {name=p10 lab=vcas_m}
C {devices/opin.sym} -1200 -1000 0 0 {name=p11 lab=vcas_p}
T {Cascode bias} -860 -1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -1400 0 0 {name=M1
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
C {devices/lab_pin.sym} -780 -1370 0 1 {name=l12 lab=cas_ref}
C {devices/lab_pin.sym} -820 -1400 0 0 {name=l13 lab=cas_ref}
C {devices/lab_pin.sym} -780 -1430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -780 -1400 0 1 {name=l15 lab=vdd}
T {unit PMOS, so pcas tracks the mirror Vsg} -710 -1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -800 -1200 0 0 {name=R1
W=0.69
L=106
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -800 -1230 0 1 {name=l16 lab=cas_ref}
C {devices/lab_pin.sym} -800 -1170 0 1 {name=l17 lab=pcas}
C {devices/lab_pin.sym} -820 -1200 0 0 {name=l18 lab=vss}
T {50k drops 0.45 V, the Vds of every mirror PMOS} -710 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -800 -1000 0 0 {name=R2
W=0.69
L=331
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -800 -1030 0 1 {name=l19 lab=pcas}
C {devices/lab_pin.sym} -800 -970 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -820 -1000 0 0 {name=l21 lab=vss}
T {156k, about 10 uA at 3.3 V} -710 -1010 0 0 0.25 0.25 {}
T {Keep every pfet_g5v0d10v5 at L 1 or at L 4 and above. Between these lengths the ss model
of the kit sends up to 90% of the drain current into the body.} -860 -880 0 0 0.25 0.25 {}
T {PTAT core} -860 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -700 0 0 {name=M2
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
C {devices/lab_pin.sym} -780 -670 0 1 {name=l22 lab=ptat_s1}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l23 lab=pgate_ptat}
C {devices/lab_pin.sym} -780 -730 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -780 -700 0 1 {name=l25 lab=vdd}
T {unit of 10 uA, knee near 0.3 V} -710 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -550 0 0 {name=M3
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
C {devices/lab_pin.sym} -780 -520 0 1 {name=l26 lab=ngate_ptat}
C {devices/lab_pin.sym} -820 -550 0 0 {name=l27 lab=pcas}
C {devices/lab_pin.sym} -780 -580 0 1 {name=l28 lab=ptat_s1}
C {devices/lab_pin.sym} -780 -550 0 1 {name=l29 lab=vdd}
T {cascode, holds both branches at one Vds} -710 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 -400 0 0 {name=M6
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
C {devices/lab_pin.sym} -780 -430 0 1 {name=l30 lab=ngate_ptat}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l31 lab=ngate_ptat}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l32 lab=ptat_a}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l33 lab=vss}
T {matched pair, W 40 L 4 keeps the offset small against 55 mV} -710 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} -800 -250 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -220 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -820 -250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l36 lab=ptat_a}
T {one unit} -710 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 -670 0 1 {name=l37 lab=ptat_s2}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l38 lab=pgate_ptat}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l40 lab=vdd}
T {unit of 10 uA} 90 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -550 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 -520 0 1 {name=l41 lab=pgate_ptat}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l43 lab=ptat_s2}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l44 lab=vdd}
T {cascode, diode taken below it for a wide swing} 90 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l45 lab=pgate_ptat}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l46 lab=ngate_ptat}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l47 lab=ptat_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l48 lab=vss}
T {same as M6} 90 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=R3
W=1.41
L=22.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l49 lab=ptat_b}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l50 lab=ptat_e}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l51 lab=vss}
T {5.2k sets 10 uA, so idrv is ten units} 90 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -100 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l54 lab=ptat_e}
T {m 8 gives VT ln 8 across R3} 90 -110 0 0 0.25 0.25 {}
T {Vbe current} 740 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -700 0 0 {name=M8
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
C {devices/lab_pin.sym} 820 -670 0 1 {name=l55 lab=ctat_s1}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l56 lab=pgate_ctat}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l58 lab=vdd}
T {unit, as in the PTAT core} 890 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -550 0 0 {name=M9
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
C {devices/lab_pin.sym} 820 -520 0 1 {name=l59 lab=ngate_ctat}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l60 lab=pcas}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l61 lab=ctat_s1}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l62 lab=vdd}
T {cascode} 890 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 0 {name=M12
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l63 lab=ngate_ctat}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l64 lab=ngate_ctat}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l65 lab=ctat_a}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l66 lab=vss}
T {matched pair copies the Q3 emitter onto R4} 890 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 -250 0 0 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l69 lab=ctat_a}
T {one unit} 890 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -700 0 0 {name=M10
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
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l70 lab=ctat_s2}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l71 lab=pgate_ctat}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l73 lab=vdd}
T {unit} 1690 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -550 0 0 {name=M11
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
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l74 lab=pgate_ctat}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l75 lab=pcas}
C {devices/lab_pin.sym} 1620 -580 0 1 {name=l76 lab=ctat_s2}
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l77 lab=vdd}
T {cascode} 1690 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M13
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l78 lab=pgate_ctat}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l79 lab=ngate_ctat}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l80 lab=ctat_r}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l81 lab=vss}
T {same as M12} 1690 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -250 0 0 {name=R4
W=0.69
L=158.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l82 lab=ctat_r}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l84 lab=vss}
T {74.8k, Vbe share that flattens I_u over temperature} 1690 -260 0 0 0.25 0.25 {}
T {Start-up} -60 -1460 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l85 lab=startup_mid}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l86 lab=pgate_ptat}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l88 lab=vdd}
T {unit, conducts once the PTAT core runs} 90 -1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1250 0 0 {name=M15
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
C {devices/lab_pin.sym} 20 -1220 0 1 {name=l89 lab=startup_sense}
C {devices/lab_pin.sym} -20 -1250 0 0 {name=l90 lab=pgate_ctat}
C {devices/lab_pin.sym} 20 -1280 0 1 {name=l91 lab=startup_mid}
C {devices/lab_pin.sym} 20 -1250 0 1 {name=l92 lab=vdd}
T {unit in series, so both loops must run} 90 -1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=M16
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
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l93 lab=startup_sense}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l94 lab=pcas}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l96 lab=vss}
T {weak pull-down, 0.2 to 1.2 uA} 90 -1110 0 0 0.25 0.25 {}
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
T {kicks the PTAT core, off at a Vsg of about 15 mV once both loops run} 890 -1410 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 820 -1220 0 1 {name=l101 lab=ngate_ctat}
C {devices/lab_pin.sym} 780 -1250 0 0 {name=l102 lab=startup_sense}
C {devices/lab_pin.sym} 820 -1280 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 -1250 0 1 {name=l104 lab=vdd}
T {kicks the Vbe loop} 890 -1260 0 0 0.25 0.25 {}
T {Unit current} -860 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 200 0 0 {name=M19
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
C {devices/lab_pin.sym} -780 230 0 1 {name=l105 lab=sum_ptat}
C {devices/lab_pin.sym} -820 200 0 0 {name=l106 lab=pgate_ptat}
C {devices/lab_pin.sym} -780 170 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -780 200 0 1 {name=l108 lab=vdd}
T {one PTAT unit} -710 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 350 0 0 {name=M20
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
C {devices/lab_pin.sym} -780 380 0 1 {name=l109 lab=unit_sum}
C {devices/lab_pin.sym} -820 350 0 0 {name=l110 lab=pcas}
C {devices/lab_pin.sym} -780 320 0 1 {name=l111 lab=sum_ptat}
C {devices/lab_pin.sym} -780 350 0 1 {name=l112 lab=vdd}
T {cascode} -710 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 500 0 0 {name=M23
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
C {devices/lab_pin.sym} -780 470 0 1 {name=l113 lab=unit_sum}
C {devices/lab_pin.sym} -820 500 0 0 {name=l114 lab=unit_sum}
C {devices/lab_pin.sym} -780 530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} -780 500 0 1 {name=l116 lab=vss}
T {sum diode, PTAT and Vbe shares} -710 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M21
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l117 lab=sum_ctat}
C {devices/lab_pin.sym} -20 200 0 0 {name=l118 lab=pgate_ctat}
C {devices/lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l120 lab=vdd}
T {one Vbe unit} 90 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 350 0 0 {name=M22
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
C {devices/lab_pin.sym} 20 380 0 1 {name=l121 lab=unit_sum}
C {devices/lab_pin.sym} -20 350 0 0 {name=l122 lab=pcas}
C {devices/lab_pin.sym} 20 320 0 1 {name=l123 lab=sum_ctat}
C {devices/lab_pin.sym} 20 350 0 1 {name=l124 lab=vdd}
T {cascode} 90 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M24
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l125 lab=unit_sink}
C {devices/lab_pin.sym} -20 500 0 0 {name=l126 lab=unit_sum}
C {devices/lab_pin.sym} 20 530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l128 lab=vss}
T {W 40.51 sets I_u to 40.0 uA at tt} 90 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 650 0 0 {name=M25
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l129 lab=pgate_unit}
C {devices/lab_pin.sym} -20 650 0 0 {name=l130 lab=ngate_ptat}
C {devices/lab_pin.sym} 20 680 0 1 {name=l131 lab=unit_sink}
C {devices/lab_pin.sym} 20 650 0 1 {name=l132 lab=vss}
T {cascode on ngate_ptat holds M24 near the Vds of M23} 90 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M26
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
C {devices/lab_pin.sym} 820 230 0 1 {name=l133 lab=unit_s}
C {devices/lab_pin.sym} 780 200 0 0 {name=l134 lab=pgate_unit}
C {devices/lab_pin.sym} 820 170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 1 {name=l136 lab=vdd}
T {two units, 20 uA} 890 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 350 0 0 {name=M27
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
C {devices/lab_pin.sym} 820 380 0 1 {name=l137 lab=pgate_unit}
C {devices/lab_pin.sym} 780 350 0 0 {name=l138 lab=pcas}
C {devices/lab_pin.sym} 820 320 0 1 {name=l139 lab=unit_s}
C {devices/lab_pin.sym} 820 350 0 1 {name=l140 lab=vdd}
T {cascode} 890 340 0 0 0.25 0.25 {}
T {Outputs} -860 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 900 0 0 {name=M28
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
C {devices/lab_pin.sym} -780 930 0 1 {name=l141 lab=ibias_m_s}
C {devices/lab_pin.sym} -820 900 0 0 {name=l142 lab=pgate_unit}
C {devices/lab_pin.sym} -780 870 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} -780 900 0 1 {name=l144 lab=vdd}
T {four units, 40 uA} -710 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 1050 0 0 {name=M29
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
C {devices/lab_pin.sym} -780 1080 0 1 {name=l145 lab=ibias_m}
C {devices/lab_pin.sym} -820 1050 0 0 {name=l146 lab=pcas}
C {devices/lab_pin.sym} -780 1020 0 1 {name=l147 lab=ibias_m_s}
C {devices/lab_pin.sym} -780 1050 0 1 {name=l148 lab=vdd}
T {cascode} -710 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M30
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l149 lab=ibias_p1_s}
C {devices/lab_pin.sym} -20 900 0 0 {name=l150 lab=pgate_unit}
C {devices/lab_pin.sym} 20 870 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l152 lab=vdd}
T {four units, 40 uA} 90 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1050 0 0 {name=M31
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
C {devices/lab_pin.sym} 20 1080 0 1 {name=l153 lab=ibias_p1}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l154 lab=pcas}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l155 lab=ibias_p1_s}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l156 lab=vdd}
T {cascode} 90 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 900 0 0 {name=M32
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
C {devices/lab_pin.sym} 820 930 0 1 {name=l157 lab=ibias_p2_s}
C {devices/lab_pin.sym} 780 900 0 0 {name=l158 lab=pgate_unit}
C {devices/lab_pin.sym} 820 870 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l160 lab=vdd}
T {four units, 40 uA} 890 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1050 0 0 {name=M33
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
C {devices/lab_pin.sym} 820 1080 0 1 {name=l161 lab=ibias_p2}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l162 lab=pcas}
C {devices/lab_pin.sym} 820 1020 0 1 {name=l163 lab=ibias_p2_s}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l164 lab=vdd}
T {cascode} 890 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 1250 0 0 {name=M34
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
C {devices/lab_pin.sym} -780 1280 0 1 {name=l165 lab=idac1_s}
C {devices/lab_pin.sym} -820 1250 0 0 {name=l166 lab=pgate_unit}
C {devices/lab_pin.sym} -780 1220 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} -780 1250 0 1 {name=l168 lab=vdd}
T {one unit, 10 uA} -710 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 1400 0 0 {name=M35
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
C {devices/lab_pin.sym} -780 1430 0 1 {name=l169 lab=idac1}
C {devices/lab_pin.sym} -820 1400 0 0 {name=l170 lab=pcas}
C {devices/lab_pin.sym} -780 1370 0 1 {name=l171 lab=idac1_s}
C {devices/lab_pin.sym} -780 1400 0 1 {name=l172 lab=vdd}
T {cascode} -710 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=M36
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
C {devices/lab_pin.sym} 20 1280 0 1 {name=l173 lab=idac2_s}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l174 lab=pgate_unit}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l176 lab=vdd}
T {one unit, 10 uA} 90 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=M37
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
C {devices/lab_pin.sym} 20 1430 0 1 {name=l177 lab=idac2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l178 lab=pcas}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l179 lab=idac2_s}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l180 lab=vdd}
T {cascode} 90 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1250 0 0 {name=M38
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
C {devices/lab_pin.sym} 820 1280 0 1 {name=l181 lab=idrv_s}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l182 lab=pgate_ptat}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l184 lab=vdd}
T {ten PTAT units, 100 uA} 890 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=M39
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
C {devices/lab_pin.sym} 820 1430 0 1 {name=l185 lab=idrv}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l186 lab=pcas}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l187 lab=idrv_s}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l188 lab=vdd}
T {cascode} 890 1390 0 0 0.25 0.25 {}
T {Cascode voltages} -860 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 1700 0 0 {name=M40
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
C {devices/lab_pin.sym} -780 1730 0 1 {name=l189 lab=vcas_m}
C {devices/lab_pin.sym} -820 1700 0 0 {name=l190 lab=pgate_ptat}
C {devices/lab_pin.sym} -780 1670 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} -780 1700 0 1 {name=l192 lab=vdd}
T {ten PTAT units, no room for a cascode at 3.0 V} -710 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 1850 0 0 {name=M41
W=560
L=4
nf=56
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
C {devices/lab_pin.sym} -780 1880 0 1 {name=l193 lab=vcas_m}
C {devices/lab_pin.sym} -820 1850 0 0 {name=l194 lab=pgate_ctat}
C {devices/lab_pin.sym} -780 1820 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} -780 1850 0 1 {name=l196 lab=vdd}
T {fourteen Vbe units, the mix cancels the resistor TC} -710 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=R5
W=1.41
L=4.22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l197 lab=vcas_m}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l198 lab=vcas_d}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l199 lab=vss}
T {1.25k, 0.3 V step} 90 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1850 0 0 {name=R6
W=1.41
L=4.22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l200 lab=vcas_d}
C {devices/lab_pin.sym} 0 1880 0 1 {name=l201 lab=vcas_p}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l202 lab=vss}
T {1.25k, 0.3 V step} 90 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=R7
W=1.41
L=33.14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l203 lab=vcas_p}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l205 lab=vss}
T {7.9k, 1.9 V at 240 uA} 90 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1700 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l206 lab=vcas_m}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l207 lab=vss}
T {six 30 um squares, 10.9 pF} 890 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1850 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 800 1820 0 1 {name=l208 lab=vcas_d}
C {devices/lab_pin.sym} 800 1880 0 1 {name=l209 lab=vss}
T {10.9 pF} 890 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2000 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l210 lab=vcas_p}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l211 lab=vss}
T {10.9 pF} 890 1990 0 0 0.25 0.25 {}
