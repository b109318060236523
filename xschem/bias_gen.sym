v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=ibias_m dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ibias_p1 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ibias_p2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=idac1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=idac2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=idrv dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vcas_d dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vcas_m dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vcas_p dir=out}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 80 60 100 60 {}
L 7 80 80 100 80 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {bias_gen} -35 -5 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
T {vss} 5 100 0 0 0.15 0.15 {}
T {ibias_m} 75 -86 0 1 0.15 0.15 {}
T {ibias_p1} 75 -66 0 1 0.15 0.15 {}
T {ibias_p2} 75 -46 0 1 0.15 0.15 {}
T {idac1} 75 -26 0 1 0.15 0.15 {}
T {idac2} 75 -6 0 1 0.15 0.15 {}
T {idrv} 75 14 0 1 0.15 0.15 {}
T {vcas_d} 75 34 0 1 0.15 0.15 {}
T {vcas_m} 75 54 0 1 0.15 0.15 {}
T {vcas_p} 75 74 0 1 0.15 0.15 {}
