v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=io dir=inout}
T {io} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=sg dir=inout}
T {sg} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=gate dir=inout}
T {gate} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=xs dir=inout}
T {xs} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=cg dir=inout}
T {cg} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
T {vss} -95 44 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
