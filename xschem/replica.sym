v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname w=@w nf=@nf wu=@wu nfu=@nfu wf=@wf nff=@nff lr=@lr"
template="name=x1 spiceprefix=X w=4 nf=2 wu=4 nfu=2 wf=10 nff=2 lr=0.15"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 57.5 -2.5 62.5 2.5 {name=vrep dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=feed dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=cas dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 40 0 60 0 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
T {vrep} 35 -5 0 1 0.15 0.15 {}
T {feed} -35 -25 0 0 0.15 0.15 {}
T {cas} -35 15 0 0 0.15 0.15 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {replica} -25 -5 0 0 0.2 0.2 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
