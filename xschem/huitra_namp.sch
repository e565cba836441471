v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=xs}
C {iopin.sym} -400 40 0 0 {name=p2 lab=cg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MA l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=cg}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=xs}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {wide, weak inversion: low Vgs keeps M2 headroom} 140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=ML l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 2 0 {name=l5 sig_type=std_logic lab=cg}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {two bias units, 40 uA} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=CC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l9 sig_type=std_logic lab=cg}
C {lab_pin.sym} 740 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {loop compensation} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1060 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l11 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1060 30 2 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode gate wire} 1100 40 0 0 0.15 0.15 {}
