v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=io}
C {iopin.sym} -400 40 0 0 {name=p2 lab=sg}
C {iopin.sym} -400 200 0 0 {name=p6 lab=sd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {huitra_nmem.sym} 220 0 0 0 {name=xmem}
C {lab_pin.sym} 100 -50 0 0 {name=l1 sig_type=std_logic lab=io}
C {lab_pin.sym} 100 -30 0 0 {name=l2 sig_type=std_logic lab=sg}
C {lab_pin.sym} 100 -10 0 0 {name=l12 sig_type=std_logic lab=sd}
C {lab_pin.sym} 100 10 0 0 {name=l3 sig_type=std_logic lab=xs}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=cg}
C {lab_pin.sym} 100 50 0 0 {name=l5 sig_type=std_logic lab=vss}
T {memory device, cascode, switch and dummy} 120 90 0 0 0.15 0.15 {}
C {huitra_namp.sym} 540 0 0 0 {name=xamp}
C {lab_pin.sym} 420 -40 0 0 {name=l6 sig_type=std_logic lab=xs}
C {lab_pin.sym} 420 -20 0 0 {name=l7 sig_type=std_logic lab=cg}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 20 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 40 0 0 {name=l10 sig_type=std_logic lab=vss}
T {regulating amplifier} 440 60 0 0 0.15 0.15 {}
