v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=io dir=inout}
T {io} -95 -74 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=sg dir=inout}
T {sg} -95 -54 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=sd dir=inout}
T {sd} -95 -34 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=gate dir=inout}
T {gate} -95 -14 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=xs dir=inout}
T {xs} -95 6 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=cg dir=inout}
T {cg} -95 26 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vdd dir=inout}
T {vdd} -95 46 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vss dir=inout}
T {vss} -95 66 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -105 0 0 0.2 0.2 {}
