v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS memory half: memory device M1, cascode M2, sampling switch MS, memory capacitor C1} -340 -260 0 0 0.3 0.3 {}
T {current flows from io through M2 and M1 into vss; MS closes the diode while sampling} -340 -230 0 0 0.2 0.2 {}
N -340 260 260 260 {lab=vss}
N 220 10 220 -120 {lab=io}
N -80 -120 220 -120 {lab=io}
N 220 -120 340 -120 {lab=io}
N -80 -70 -80 -120 {lab=io}
N -340 -40 -120 -40 {lab=sg}
N -80 -40 -40 -40 {lab=vss}
N -40 -40 -40 260 {lab=vss}
N -340 40 180 40 {lab=cg}
N -80 -10 -80 160 {lab=gate}
N -280 160 -200 160 {lab=gate}
N -200 160 -140 160 {lab=gate}
N -140 160 -80 160 {lab=gate}
N -80 160 -20 160 {lab=gate}
N 20 130 20 100 {lab=xs}
N 20 100 120 100 {lab=xs}
N 120 100 220 100 {lab=xs}
N 220 100 220 70 {lab=xs}
N 220 100 340 100 {lab=xs}
N 120 100 120 130 {lab=xs}
N 20 190 20 260 {lab=vss}
N 20 160 60 160 {lab=vss}
N 60 160 60 260 {lab=vss}
N 220 40 260 40 {lab=vss}
N 260 40 260 260 {lab=vss}
N 120 190 120 260 {lab=vss}
N -200 220 -200 260 {lab=vss}
N -280 220 -280 260 {lab=vss}
C {iopin.sym} -340 260 0 1 {name=p5 lab=vss}
C {iopin.sym} -340 -40 0 1 {name=p2 lab=sg}
C {iopin.sym} -340 40 0 1 {name=p4 lab=cg}
C {iopin.sym} 340 -120 0 0 {name=p1 lab=io}
C {iopin.sym} 340 100 0 0 {name=p3 lab=xs}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -40 0 0 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS 1u/0.6u: sampling switch,} -60 -30 0 0 0.15 0.15 {}
T {L for full Vgs, W trades RC for charge} -60 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=M2 l=1.5u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M2 48u/1.5u: cascode; wide for low Vdsat in the} 270 20 0 0 0.15 0.15 {}
T {25 uA sampling window, 1.5 um long against impact} 270 35 0 0 0.15 0.15 {}
T {ionisation at 2.2 V Vds (R_out at ff_hot)} 270 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M1 8u/2u: memory device,} 70 170 0 0 0.15 0.15 {}
T {W/L sets gm and the input level} 70 185 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 190 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {C1 7u x 7u: memory cap,} -190 200 0 0 0.15 0.15 {}
T {sets gm/C and kT/C} -190 215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -280 190 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {C2: gate wire} -330 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 120 160 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {C3: cascode source wire} 130 120 0 0 0.15 0.15 {}
C {lab_wire.sym} -140 160 0 0 {name=l1 sig_type=std_logic lab=gate}
