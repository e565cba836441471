v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=iref dir=in}
T {iref} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=pd33 dir=in}
T {pd33} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd33b dir=in}
T {pd33b} -95 4 0 0 0.2 0.2 {}
L 4 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
T {vbp} 95 -36 0 1 0.2 0.2 {}
L 4 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vbn dir=out}
T {vbn} 95 -16 0 1 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
