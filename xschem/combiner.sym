v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=d_m dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d_p1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=d_p2 dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd_m dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd_p1 dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=vdd_p2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=rf_out dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {combiner} -30 -5 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
