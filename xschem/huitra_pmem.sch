v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS memory half: vdd on top, io at the bottom, memory gate on the left} -100 -300 0 0 0.3 0.3 {}
T {gate, xs and cg are ports so that the double cell can park them in power-down} -100 -270 0 0 0.2 0.2 {}
N -100 -200 100 -200 {lab=vdd}
N 100 -200 180 -200 {lab=vdd}
N 100 -200 100 -180 {lab=vdd}
N 180 -200 180 -150 {lab=vdd}
N -100 -120 -40 -120 {lab=gate}
N -40 -120 60 -120 {lab=gate}
N 60 -120 100 -120 {lab=gate}
N 100 -120 140 -120 {lab=gate}
N 60 -120 60 -10 {lab=gate}
N 180 -90 180 -60 {lab=xs}
N 180 -60 180 -30 {lab=xs}
N 180 -60 300 -60 {lab=xs}
N 300 -60 340 -60 {lab=xs}
N 220 0 300 0 {lab=cg}
N -100 20 20 20 {lab=sg}
N 60 50 60 80 {lab=io}
N 180 30 180 80 {lab=io}
N -100 80 60 80 {lab=io}
N 60 80 180 80 {lab=io}
N 340 0 340 160 {lab=vss}
N -100 160 340 160 {lab=vss}
C {iopin.sym} -100 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -100 -120 0 1 {name=p3 lab=gate}
C {iopin.sym} -100 20 0 1 {name=p2 lab=sg}
C {iopin.sym} -100 80 0 1 {name=p1 lab=io}
C {iopin.sym} 300 -60 0 0 {name=p4 lab=xs}
C {iopin.sym} 300 0 0 0 {name=p5 lab=cg}
C {iopin.sym} -100 160 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {C1 memory cap to vdd:
sets gm/C and kT/C} -20 -180 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -40 -90 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -40 -60 0 0 {name=l1 sig_type=std_logic lab=vss}
T {C2 gate wire} -150 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -120 0 0 {name=M1 l=1u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 2 0 {name=l2 sig_type=std_logic lab=vdd}
T {M1 memory device:
W/L sets gm and input level} 200 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 1 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {M2 cascode:
wide for low Vsd,sat} 230 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 20 2 1 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 20 2 0 {name=l4 sig_type=std_logic lab=vss}
T {MS sampling switch:
L 0.6u for full Vgs,
W trades RC for charge} -100 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 340 -30 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {C3 cascode source wire} 350 -20 0 0 0.15 0.15 {}
