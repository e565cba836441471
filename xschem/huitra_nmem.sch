v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS memory half: io on top, memory gate on the left, vss at the bottom} -100 -160 0 0 0.3 0.3 {}
T {gate, xs and cg are ports so that the double cell can park them in power-down} -100 -130 0 0 0.2 0.2 {}
N -100 -80 60 -80 {lab=io}
N 60 -80 180 -80 {lab=io}
N 60 -80 60 10 {lab=io}
N 180 -80 180 -30 {lab=io}
N -100 40 20 40 {lab=sg}
N 60 70 60 120 {lab=gate}
N -100 120 20 120 {lab=gate}
N 20 120 60 120 {lab=gate}
N 60 120 100 120 {lab=gate}
N 100 120 140 120 {lab=gate}
N 20 120 20 150 {lab=gate}
N 100 120 100 150 {lab=gate}
N 220 0 300 0 {lab=cg}
N 180 30 180 60 {lab=xs}
N 180 60 180 90 {lab=xs}
N 180 60 260 60 {lab=xs}
N 260 60 300 60 {lab=xs}
N 180 150 180 240 {lab=vss}
N 20 210 20 240 {lab=vss}
N 100 210 100 240 {lab=vss}
N 260 120 260 240 {lab=vss}
N -100 240 20 240 {lab=vss}
N 20 240 100 240 {lab=vss}
N 100 240 180 240 {lab=vss}
N 180 240 260 240 {lab=vss}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=io}
C {iopin.sym} -100 40 0 1 {name=p2 lab=sg}
C {iopin.sym} -100 120 0 1 {name=p3 lab=gate}
C {iopin.sym} 300 60 0 0 {name=p4 lab=xs}
C {iopin.sym} 300 0 0 0 {name=p5 lab=cg}
C {iopin.sym} -100 240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 40 0 0 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 40 2 0 {name=l1 sig_type=std_logic lab=vss}
T {MS sampling switch:
L 0.6u for full Vgs,
W trades RC for charge} -220 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 1 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vss}
T {M2 cascode:
wide for low Vdsat} 230 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 120 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 2 0 {name=l3 sig_type=std_logic lab=vss}
T {M1 memory device:
W/L sets gm and input level} 200 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 180 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {C1 memory cap:
sets gm/C and kT/C} 110 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 20 180 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {C2 gate wire} -80 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 90 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {C3 cascode source wire} 270 100 0 0 0.15 0.15 {}
