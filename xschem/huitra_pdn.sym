v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bias_en dir=in}
T {bias_en} -95 -46 0 0 0.2 0.2 {}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=pd33 dir=out}
T {pd33} 95 -46 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pd33b dir=out}
T {pd33b} 95 -26 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd12 dir=inout}
T {vdd12} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -85 0 0 0.2 0.2 {}
