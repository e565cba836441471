v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS regulated-cascode cell: memory half above, regulating amplifier below} -40 -200 0 0 0.3 0.3 {}
T {gate, xs and cg are brought out so that the double cell can park them in power-down;
sd drives the sampling switch's dummy} -40 -170 0 0 0.2 0.2 {}
N -40 -70 180 -70 {lab=io}
N -40 -50 180 -50 {lab=sg}
N -40 -30 180 -30 {lab=sd}
N -40 -10 180 -10 {lab=gate}
N 180 10 140 10 {lab=xs}
N 140 10 140 80 {lab=xs}
N 140 80 140 200 {lab=xs}
N 140 200 180 200 {lab=xs}
N -40 80 140 80 {lab=xs}
N 180 30 160 30 {lab=cg}
N 160 30 160 120 {lab=cg}
N 160 120 160 220 {lab=cg}
N 160 220 180 220 {lab=cg}
N -40 120 160 120 {lab=cg}
N -40 240 180 240 {lab=vbn}
C {iopin.sym} -40 -120 0 1 {name=p7 lab=vdd}
C {iopin.sym} -40 -70 0 1 {name=p1 lab=io}
C {iopin.sym} -40 -50 0 1 {name=p2 lab=sg}
C {iopin.sym} -40 -30 0 1 {name=p9 lab=sd}
C {iopin.sym} -40 -10 0 1 {name=p3 lab=gate}
C {iopin.sym} -40 80 0 1 {name=p4 lab=xs}
C {iopin.sym} -40 120 0 1 {name=p5 lab=cg}
C {iopin.sym} -40 240 0 1 {name=p6 lab=vbn}
C {iopin.sym} -40 340 0 1 {name=p8 lab=vss}
C {huitra_pmem.sym} 300 0 0 0 {name=xmem}
C {lab_pin.sym} 180 50 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 70 0 0 {name=l1 sig_type=std_logic lab=vss}
T {memory device, cascode, sampling switch and its dummy} 200 90 0 0 0.15 0.15 {}
C {huitra_pamp.sym} 300 240 0 0 {name=xamp}
C {lab_pin.sym} 180 260 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 280 0 0 {name=l3 sig_type=std_logic lab=vss}
T {regulating amplifier} 200 310 0 0 0.15 0.15 {}
