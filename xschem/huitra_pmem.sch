v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS memory half: memory device M1, cascode M2, sampling switch MS, memory capacitor C1} -340 -340 0 0 0.3 0.3 {}
T {current flows from vdd through M1 and M2 into io; MS closes the diode while sampling} -340 -310 0 0 0.2 0.2 {}
N -340 -260 260 -260 {lab=vdd}
N -340 260 260 260 {lab=vss}
N -200 -260 -200 -220 {lab=vdd}
N 20 -260 20 -190 {lab=vdd}
N 20 -160 60 -160 {lab=vdd}
N 60 -160 60 -260 {lab=vdd}
N 220 40 260 40 {lab=vdd}
N 260 40 260 -260 {lab=vdd}
N -280 -160 -200 -160 {lab=gate}
N -200 -160 -140 -160 {lab=gate}
N -140 -160 -80 -160 {lab=gate}
N -80 -160 -20 -160 {lab=gate}
N -280 -160 -280 -130 {lab=gate}
N -80 -160 -80 70 {lab=gate}
N -280 -70 -280 260 {lab=vss}
N 20 -130 20 -100 {lab=xs}
N 20 -100 120 -100 {lab=xs}
N 120 -100 220 -100 {lab=xs}
N 220 -100 220 10 {lab=xs}
N 220 -100 340 -100 {lab=xs}
N 120 -100 120 -70 {lab=xs}
N 120 -10 120 260 {lab=vss}
N -340 40 180 40 {lab=cg}
N 220 70 220 200 {lab=io}
N -80 200 220 200 {lab=io}
N 220 200 340 200 {lab=io}
N -80 130 -80 200 {lab=io}
N -340 100 -120 100 {lab=sg}
N -80 100 -40 100 {lab=vss}
N -40 100 -40 260 {lab=vss}
C {iopin.sym} -340 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -340 260 0 1 {name=p6 lab=vss}
C {iopin.sym} -340 40 0 1 {name=p4 lab=cg}
C {iopin.sym} -340 100 0 1 {name=p2 lab=sg}
C {iopin.sym} 340 -100 0 0 {name=p3 lab=xs}
C {iopin.sym} 340 200 0 0 {name=p1 lab=io}
C {sg13g2_pr/cap_cmim.sym} -200 -190 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {C1 4u x 4u: memory cap,} -190 -230 0 0 0.15 0.15 {}
T {sized so both feedthroughs cancel at tt} -190 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -280 -100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {C2: gate wire} -270 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=1u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1 14u/1u: memory device,} 70 -205 0 0 0.15 0.15 {}
T {W/L sets gm and the gate level} 70 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=M2 l=0.6u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 32u/0.6u: cascode, body on vdd;} 270 50 0 0 0.15 0.15 {}
T {wide for low Vsg (1.34 V at 75 uA, ss_cold)} 270 65 0 0 0.15 0.15 {}
T {and low Vdsat in the 25 uA sampling window} 270 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 120 -40 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {C3: cascode source wire} 130 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 2 1 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS 1u/0.6u: same switch as the NMOS cell} -70 120 0 0 0.15 0.15 {}
C {lab_wire.sym} -140 -160 0 0 {name=l1 sig_type=std_logic lab=gate}
