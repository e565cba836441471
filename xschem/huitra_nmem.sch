v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=io}
C {iopin.sym} -400 40 0 0 {name=p2 lab=sg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=xs}
C {iopin.sym} -400 120 0 0 {name=p4 lab=cg}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=xs}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {memory device, W/L sets gm and input level} 140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=io}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=cg}
C {lab_pin.sym} 440 30 2 0 {name=l7 sig_type=std_logic lab=xs}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {cascode, wide for low Vdsat} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 2 0 {name=l9 sig_type=std_logic lab=io}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=sg}
C {lab_pin.sym} 760 30 2 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 760 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {sampling switch, L for full Vgs, W trades RC for charge} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 30 2 0 {name=l14 sig_type=std_logic lab=vss}
T {memory cap, sets gm/C and kT/C} 1100 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1380 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1380 -30 2 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 30 2 0 {name=l16 sig_type=std_logic lab=vss}
T {gate wire} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 270 2 0 {name=l17 sig_type=std_logic lab=xs}
C {lab_pin.sym} 100 330 2 0 {name=l18 sig_type=std_logic lab=vss}
T {cascode source wire} 140 340 0 0 0.15 0.15 {}
