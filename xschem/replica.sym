v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w nf=@nf"
template="name=x1 spiceprefix=X w=4 nf=2"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vrep dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {replica} -25 -5 0 0 0.2 0.2 {}
T {@name} 35 -30 0 0 0.2 0.2 {}
