v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huitra_nmem: NMOS memory device, cascode, sampling switch, its dummy and the memory capacitor.
The switch's channel charge sets most of the cell's error; the dummy, driven by sd from
huitra_boot once the switch is open, takes back most of that charge.} -100 -320 0 0 0.22 0.22 {}
C {iopin.sym} -100 -200 0 1 {name=p1 lab=io}
C {iopin.sym} -100 -100 0 1 {name=p2 lab=sg}
C {iopin.sym} -100 60 0 1 {name=p3 lab=sd}
C {iopin.sym} 640 -20 0 0 {name=p4 lab=xs}
C {iopin.sym} 420 -100 0 1 {name=p5 lab=cg}
C {iopin.sym} -100 200 0 1 {name=p6 lab=vss}
N -100 -200 120 -200 {lab=io}
N 120 -200 520 -200 {lab=io}
N 120 -200 120 -130 {lab=io}
N 520 -200 520 -130 {lab=io}
N -100 -100 80 -100 {lab=sg}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
T {sampling switch 1u: 0.5u leaves the
hand-over step unsettled in the double
cell; L 0.6u for vdd across the gate} 140 -170 0 0 0.15 0.15 {}
N 120 -70 120 0 {lab=gate}
N 120 0 270 0 {lab=gate}
N 270 0 310 0 {lab=gate}
N 310 0 380 0 {lab=gate}
N 380 0 440 0 {lab=gate}
N 440 0 480 0 {lab=gate}
N 480 0 480 100 {lab=gate}
N 480 100 500 100 {lab=gate}
C {iopin.sym} 120 0 0 1 {name=p7 lab=gate}
N -100 60 230 60 {lab=sd}
N 270 0 270 30 {lab=gate}
N 270 90 310 90 {lab=gate}
N 310 90 310 0 {lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 60 0 0 {name=MDM l=0.6u w=0.26u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 60 0 1 {name=l3 sig_type=std_logic lab=vss}
T {dummy, shorted on the gate:
0.26u: its channel charge
grows with vdd and that
slope cancels the switch's;
the cell is left about -4%,
which the PMOS cell's
smaller dummy matches} 140 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 30 0 0 {name=C1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {memory cap 49 fF (was 74):
matches the two cells'
gate steps at tt} 330 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 440 30 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l5 sig_type=std_logic lab=vss}
T {gate wire} 420 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M2 l=1.5u w=48u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -100 480 -100 {lab=cg}
C {lab_pin.sym} 520 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {M2 48u/1.5u: cascode, wide for low Vdsat in the 25 uA sampling window,} 540 -145 0 0 0.15 0.15 {}
T {ng=2: two fingers share one drain, which halves the io junction and the hand-over dips} 540 -175 0 0 0.15 0.15 {}
T {1.5 um long against impact ionisation at 2.2 V Vds (R_out at ff_hot)} 540 -130 0 0 0.15 0.15 {}
N 520 -70 520 -20 {lab=xs}
N 520 -20 520 70 {lab=xs}
N 520 -20 600 -20 {lab=xs}
N 600 -20 640 -20 {lab=xs}
C {sg13g2_pr/cap_cpara.sym} 600 10 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 40 0 1 {name=l7 sig_type=std_logic lab=vss}
T {cascode source wire} 620 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l9 sig_type=std_logic lab=vss}
T {memory device, W/L sets gm and input level} 540 110 0 0 0.15 0.15 {}
