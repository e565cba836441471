v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=s2 dir=in}
T {s2} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=s3 dir=in}
T {s3} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pd33 dir=in}
T {pd33} -95 -46 0 0 0.2 0.2 {}
L 4 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=pa dir=out}
T {pa} 95 -86 0 1 0.2 0.2 {}
L 4 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=pab dir=out}
T {pab} 95 -66 0 1 0.2 0.2 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=pae dir=out}
T {pae} 95 -46 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pb dir=out}
T {pb} 95 -26 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=pbb dir=out}
T {pbb} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=pbe dir=out}
T {pbe} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd12 dir=inout}
T {vdd12} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vdd dir=inout}
T {vdd} 95 54 0 1 0.2 0.2 {}
L 4 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
T {vss} 95 74 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.2 0.2 {}
