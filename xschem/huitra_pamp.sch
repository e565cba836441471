v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS cell's regulating amplifier: common source MA, load ML from vbn, compensation CC} -340 -300 0 0 0.3 0.3 {}
T {xs is the memory device's drain, cg the cascode gate} -340 -270 0 0 0.2 0.2 {}
N -340 -200 160 -200 {lab=vdd}
N -340 200 260 200 {lab=vss}
N 20 -200 20 -130 {lab=vdd}
N 20 -100 60 -100 {lab=vdd}
N 60 -100 60 -200 {lab=vdd}
N 160 -200 160 -130 {lab=vdd}
N -340 -100 -20 -100 {lab=xs}
N 20 -70 20 0 {lab=cg}
N 20 0 20 70 {lab=cg}
N 20 0 160 0 {lab=cg}
N 160 0 260 0 {lab=cg}
N 260 0 340 0 {lab=cg}
N 160 -70 160 0 {lab=cg}
N 260 70 260 0 {lab=cg}
N -340 100 -20 100 {lab=vbn}
N 20 130 20 200 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 60 200 {lab=vss}
N 260 130 260 200 {lab=vss}
C {iopin.sym} -340 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -340 200 0 1 {name=p5 lab=vss}
C {iopin.sym} -340 -100 0 1 {name=p1 lab=xs}
C {iopin.sym} -340 100 0 1 {name=p3 lab=vbn}
C {iopin.sym} 340 0 0 0 {name=p2 lab=cg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MA l=0.5u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA 24u/0.5u: weak inversion at 10 uA, Vsg 0.80 V at ss_cold:} -320 -160 0 0 0.15 0.15 {}
T {M2 keeps 0.10 V over Vdsat while sampling 25 uA,} -320 -145 0 0 0.15 0.15 {}
T {M1 0.14 V over Vdsat at 75 uA, ff_hot; 0.5u for the full supply on its gate} -320 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=ML l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML 1u/2u: half a bias unit, 10 uA;} 70 115 0 0 0.15 0.15 {}
T {low gm keeps the loop below the memory loop} 70 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=CC model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {CC 6u x 6u: compensation,} 175 -120 0 0 0.15 0.15 {}
T {margin 72 deg or more, crossover 130-210 MHz} 175 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {C1: cascode gate wire} 275 105 0 0 0.15 0.15 {}
