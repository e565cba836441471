v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huitra_pmem: PMOS memory device, cascode, sampling switch, its dummy and the memory capacitor.
The same switch as the NMOS cell; the dummy is wider than the NMOS cell's because no channel
forms under it at this gate level (overlap only), and its drive's low level is vl.} -100 -320 0 0 0.22 0.22 {}
C {iopin.sym} -100 200 0 1 {name=p1 lab=io}
C {iopin.sym} -100 100 0 1 {name=p2 lab=sg}
C {iopin.sym} -100 60 0 1 {name=p3 lab=sd}
C {iopin.sym} 640 -20 0 0 {name=p4 lab=xs}
C {iopin.sym} 420 60 0 1 {name=p5 lab=cg}
C {iopin.sym} -100 -240 0 1 {name=p6 lab=vdd}
C {iopin.sym} -100 -200 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M1 l=1u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {memory device, W/L sets gm and input level} 540 -150 0 0 0.15 0.15 {}
N 520 -70 520 -20 {lab=xs}
N 520 -20 520 30 {lab=xs}
N 520 -20 600 -20 {lab=xs}
N 600 -20 640 -20 {lab=xs}
C {sg13g2_pr/cap_cpara.sym} 600 10 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 40 0 1 {name=l3 sig_type=std_logic lab=vss}
T {cascode source wire} 620 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 60 0 0 {name=M2 l=0.6u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 60 480 60 {lab=cg}
C {lab_pin.sym} 520 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2 32u/0.6u: cascode, body on vdd; short and wide for a low Vsg,} 540 70 0 0 0.15 0.15 {}
T {so amplifier, cascode and load fit in 2.97 V at ss_cold} 540 85 0 0 0.15 0.15 {}
T {ng=2: two fingers share one drain, less io capacitance at the hand-over} 540 100 0 0 0.15 0.15 {}
N 520 90 520 200 {lab=io}
N -100 200 120 200 {lab=io}
N 120 200 520 200 {lab=io}
N 120 130 120 200 {lab=io}
N -100 100 80 100 {lab=sg}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l5 sig_type=std_logic lab=vss}
T {sampling switch 1u/0.45u: the NMOS cell's
width, but the shortest length: with io near
2.3 to 2.8 V and its body on vss it has only
about 0.5 V of overdrive, and at 0.6u the memory
loop still rang at the end of slot 2 at 25 uA
(ff_hot); 0.45u has 0.75 of the on-resistance
and of the channel charge. Never the full supply
across its oxide (on: Vgs about 1.5 to 1.7 V;
off: io at most vdd against vl).} 140 130 0 0 0.15 0.15 {}
N 120 70 120 0 {lab=gate}
N 120 0 270 0 {lab=gate}
N 270 0 310 0 {lab=gate}
N 310 0 380 0 {lab=gate}
N 380 0 440 0 {lab=gate}
N 440 0 460 0 {lab=gate}
N 460 0 460 -100 {lab=gate}
N 460 -100 480 -100 {lab=gate}
C {iopin.sym} 120 0 0 1 {name=p8 lab=gate}
N -100 60 230 60 {lab=sd}
N 270 0 270 30 {lab=gate}
N 270 90 310 90 {lab=gate}
N 310 90 310 0 {lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 60 0 0 {name=MDM l=0.6u w=0.48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 60 0 1 {name=l7 sig_type=std_logic lab=vss}
T {dummy: 0.48u (0.58u with the
0.6u switch) for the switch's
smaller charge: the double cell's
50 uA error back near +0.16% at tt
(overlap only)} 180 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 -30 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 380 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {memory cap 24 fF,
as the first cut} 330 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 350 30 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 350 60 0 1 {name=l9 sig_type=std_logic lab=vss}
T {gate wire} 330 80 0 0 0.15 0.15 {}
