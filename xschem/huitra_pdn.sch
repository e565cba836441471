v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=bias_en}
C {opin.sym} -300 40 0 0 {name=p2 lab=pd33}
C {opin.sym} -300 80 0 0 {name=p3 lab=pd33b}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd12}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {huitra_ls.sym} 200 0 0 0 {name=xls}
C {lab_pin.sym} 80 -40 0 0 {name=l1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 320 -40 2 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -20 2 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 320 20 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 40 2 0 {name=l6 sig_type=std_logic lab=vss}
T {bias_en to 3.3 V} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MND1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 -30 2 0 {name=l8 sig_type=std_logic lab=pd33_n}
C {lab_pin.sym} 440 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l10 sig_type=std_logic lab=vss}
T {pd33 predriver} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 -30 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 30 2 0 {name=l13 sig_type=std_logic lab=pd33_n}
C {lab_pin.sym} 760 0 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {pd33 predriver} 800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 0 0 0 {name=MND2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l15 sig_type=std_logic lab=pd33_n}
C {lab_pin.sym} 1080 -30 2 0 {name=l16 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 1080 30 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {pd33 driver} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MPD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l19 sig_type=std_logic lab=pd33_n}
C {lab_pin.sym} 1400 -30 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 30 2 0 {name=l21 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 1400 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {pd33 driver} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MNB1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 -30 2 0 {name=l24 sig_type=std_logic lab=pd33b_n}
C {lab_pin.sym} 1720 30 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {pd33b predriver} 1760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 0 {name=MPB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 220 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 190 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 250 2 0 {name=l29 sig_type=std_logic lab=pd33b_n}
C {lab_pin.sym} 120 220 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {pd33b predriver} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=MNB2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l31 sig_type=std_logic lab=pd33b_n}
C {lab_pin.sym} 440 190 2 0 {name=l32 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 440 250 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 2 0 {name=l34 sig_type=std_logic lab=vss}
T {pd33b driver} 480 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 220 0 0 {name=MPB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l35 sig_type=std_logic lab=pd33b_n}
C {lab_pin.sym} 760 190 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 250 2 0 {name=l37 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 760 220 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {pd33b driver} 800 210 0 0 0.2 0.2 {}
