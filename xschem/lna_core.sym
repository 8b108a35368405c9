v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 60 150 60 {}
L 4 130 20 150 20 {}
L 4 60 100 60 120 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=rfin dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=lg_in dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=gate dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=source dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=drain dir=inout}
B 5 147.5 -62.5 152.5 -57.5 {name=rfout dir=inout}
B 5 147.5 57.5 152.5 62.5 {name=cascode dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=cascode_source dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=cascode_gate dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 135 -115 0 0 0.2 0.2 {}
T {rfin} -125 -67.5 0 0 0.2 0.2 {}
T {lg_in} -125 -27.5 0 0 0.2 0.2 {}
T {gate} -125 12.5 0 0 0.2 0.2 {}
T {source} -125 52.5 0 0 0.2 0.2 {}
T {drain} 125 -27.5 0 1 0.2 0.2 {}
T {rfout} 125 -67.5 0 1 0.2 0.2 {}
T {cascode} 125 52.5 0 1 0.2 0.2 {}
T {cascode_source} 125 12.5 0 1 0.2 0.2 {}
T {cascode_gate} 65 80 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
