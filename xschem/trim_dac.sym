v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname nr=@nr wref=@wref wunit=@wunit nfunit=@nfunit wsw=@wsw ncap=@ncap nfref=@nfref"
template="name=x1 spiceprefix=X nr=9 wref=16.6 wunit=130 nfunit=26 wsw=10 ncap=2 nfref=4"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vrep dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=gbias dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=iref dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=b0 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 -100 0 -80 {}
L 7 60 0 80 0 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 0 80 0 100 {}
T {vrep} 5 -75 0 0 0.15 0.15 {}
T {gbias} 55 -5 0 1 0.15 0.15 {}
T {iref} -55 -65 0 0 0.15 0.15 {}
T {b3} -55 -25 0 0 0.15 0.15 {}
T {b2} -55 -5 0 0 0.15 0.15 {}
T {b1} -55 15 0 0 0.15 0.15 {}
T {b0} -55 35 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {trim_dac} -25 55 0 0 0.2 0.2 {}
