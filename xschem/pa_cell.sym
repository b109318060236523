v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wl=@wl nfl=@nfl wu=@wu nfu=@nfu"
template="name=x1 spiceprefix=X wl=200 nfl=40 wu=400 nfu=40"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=drain dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=gate dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=cas dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 -60 0 -40 {}
L 7 -60 0 -40 0 {}
L 7 -60 -20 -40 -20 {}
L 7 0 40 0 60 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {pa_cell} -30 -5 0 0 0.2 0.2 {}
