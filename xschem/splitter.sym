v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=g_m dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=g_p1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=g_p2 dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 -80 0 -60 0 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
L 7 60 40 80 40 {}
L 7 0 60 0 80 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {splitter} -25 -5 0 0 0.2 0.2 {}
T {in} -55 -5 0 0 0.15 0.15 {}
T {g_m} 30 -45 0 0 0.15 0.15 {}
T {g_p1} 30 -5 0 0 0.15 0.15 {}
T {g_p2} 30 35 0 0 0.15 0.15 {}
