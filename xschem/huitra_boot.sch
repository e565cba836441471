v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ph}
C {iopin.sym} -400 40 0 0 {name=p2 lab=io}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sg}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 2 0 {name=l1 sig_type=std_logic lab=phb}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ph}
C {lab_pin.sym} 120 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {ph inverter} 140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MI2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=phb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ph}
C {lab_pin.sym} 440 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {ph inverter} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 740 30 2 0 {name=l10 sig_type=std_logic lab=bot}
T {boot cap, 10x sg load} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 0 {name=MI3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 30 2 0 {name=l11 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1080 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {delayed ph, long for delay} 1100 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MI4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=l15 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1360 0 0 0 {name=l16 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1400 30 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {delayed ph, long for delay} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 2 0 {name=l19 sig_type=std_logic lab=nx}
C {lab_pin.sym} 80 300 0 0 {name=l20 sig_type=std_logic lab=ph}
C {lab_pin.sym} 120 270 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 300 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {NOR of ph and delayed ph} 140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 2 0 {name=l23 sig_type=std_logic lab=dis}
C {lab_pin.sym} 400 300 0 0 {name=l24 sig_type=std_logic lab=phd}
C {lab_pin.sym} 440 270 2 0 {name=l25 sig_type=std_logic lab=nx}
C {lab_pin.sym} 440 300 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {NOR of ph and delayed ph} 460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 300 0 0 {name=MR3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 270 2 0 {name=l27 sig_type=std_logic lab=dis}
C {lab_pin.sym} 720 300 0 0 {name=l28 sig_type=std_logic lab=ph}
C {lab_pin.sym} 760 330 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 300 2 0 {name=l30 sig_type=std_logic lab=vss}
T {NOR: off at once as ph rises} 780 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 300 0 0 {name=MR4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 270 2 0 {name=l31 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1040 300 0 0 {name=l32 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1080 330 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 300 2 0 {name=l34 sig_type=std_logic lab=vss}
T {NOR} 1100 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 0 {name=MB1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 270 2 0 {name=l35 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1360 300 0 0 {name=l36 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1400 330 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 300 2 0 {name=l38 sig_type=std_logic lab=vss}
T {discharges bottom plate once MB2 is off} 1420 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l40 sig_type=std_logic lab=sg}
C {lab_pin.sym} 120 570 2 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 120 600 2 0 {name=l42 sig_type=std_logic lab=top}
T {charges top plate; well on top, the highest node} 140 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MB2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 2 0 {name=l43 sig_type=std_logic lab=io}
C {lab_pin.sym} 400 600 0 0 {name=l44 sig_type=std_logic lab=sg}
C {lab_pin.sym} 440 630 2 0 {name=l45 sig_type=std_logic lab=bot}
C {lab_pin.sym} 440 600 2 0 {name=l46 sig_type=std_logic lab=vss}
T {bottom plate onto io while on} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 600 0 0 {name=MT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 630 2 0 {name=l47 sig_type=std_logic lab=sg}
C {lab_pin.sym} 720 600 0 0 {name=l48 sig_type=std_logic lab=gx}
C {lab_pin.sym} 760 570 2 0 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 760 600 2 0 {name=l50 sig_type=std_logic lab=top}
T {top plate onto sg while on} 780 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1060 600 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 570 2 0 {name=l51 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1060 630 2 0 {name=l52 sig_type=std_logic lab=gx}
T {kicks MT2 off before sg falls, on as ph rises} 1100 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 600 0 0 {name=MG1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 630 2 0 {name=l53 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1360 600 0 0 {name=l54 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1400 570 2 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 1400 600 2 0 {name=l56 sig_type=std_logic lab=top}
T {holds MT2 off while off; weak} 1420 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MG2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 2 0 {name=l57 sig_type=std_logic lab=gx}
C {lab_pin.sym} 80 900 0 0 {name=l58 sig_type=std_logic lab=sg}
C {lab_pin.sym} 120 930 2 0 {name=l59 sig_type=std_logic lab=bot}
C {lab_pin.sym} 120 900 2 0 {name=l60 sig_type=std_logic lab=vss}
T {holds MT2 gate at bottom plate: Vsg = vdd} 140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MG3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 2 0 {name=l61 sig_type=std_logic lab=gx}
C {lab_pin.sym} 400 900 0 0 {name=l62 sig_type=std_logic lab=ph}
C {lab_pin.sym} 440 930 2 0 {name=l63 sig_type=std_logic lab=bot}
C {lab_pin.sym} 440 900 2 0 {name=l64 sig_type=std_logic lab=vss}
T {starts MT2, beats MG1} 460 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 900 0 0 {name=MD1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 870 2 0 {name=l65 sig_type=std_logic lab=sg}
C {lab_pin.sym} 720 900 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 930 2 0 {name=l67 sig_type=std_logic lab=mid}
C {lab_pin.sym} 760 900 2 0 {name=l68 sig_type=std_logic lab=vss}
T {cascode: sg rises above vdd} 780 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 900 0 0 {name=MD2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 870 2 0 {name=l69 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1040 900 0 0 {name=l70 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1080 930 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 900 2 0 {name=l72 sig_type=std_logic lab=vss}
T {pulls sg to 0 while off} 1100 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1380 900 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1380 870 2 0 {name=l73 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1380 930 2 0 {name=l74 sig_type=std_logic lab=vss}
T {switch gate wire} 1420 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 1170 2 0 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 100 1230 2 0 {name=l76 sig_type=std_logic lab=vss}
T {top plate wire} 140 1240 0 0 0.15 0.15 {}
