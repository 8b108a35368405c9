v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 30 0 50 {}
L 4 0 -50 0 -30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
B 5 97.5 17.5 102.5 22.5 {name=cascode dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {gate} 75 -6 0 1 0.2 0.2 {}
T {cascode} 75 14 0 1 0.2 0.2 {}
T {vdd} 5 -27 0 0 0.2 0.2 {}
T {vss} 5 13 0 0 0.2 0.2 {}
T {@symname} -80 55 0 0 0.3 0.3 {}
T {@name} -80 -65 0 0 0.3 0.3 {}
