v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=s1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=s2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=s3}
C {opin.sym} -300 120 0 0 {name=p4 lab=pa}
C {opin.sym} -300 160 0 0 {name=p5 lab=pab}
C {opin.sym} -300 200 0 0 {name=p6 lab=pae}
C {opin.sym} -300 240 0 0 {name=p7 lab=pb}
C {opin.sym} -300 280 0 0 {name=p8 lab=pbb}
C {opin.sym} -300 320 0 0 {name=p9 lab=pbe}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd12}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {huitra_ls.sym} 200 0 0 0 {name=xls1}
C {lab_pin.sym} 80 -40 0 0 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 -40 2 0 {name=l2 sig_type=std_logic lab=h1}
C {lab_pin.sym} 320 -20 2 0 {name=l3 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 320 20 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 40 2 0 {name=l6 sig_type=std_logic lab=vss}
T {slot 1 shifter} 140 90 0 0 0.2 0.2 {}
C {huitra_ls.sym} 520 0 0 0 {name=xls2}
C {lab_pin.sym} 400 -40 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 -40 2 0 {name=l8 sig_type=std_logic lab=h2}
C {lab_pin.sym} 640 -20 2 0 {name=l9 sig_type=std_logic lab=h2b}
C {lab_pin.sym} 640 0 2 0 {name=l10 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 640 20 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 40 2 0 {name=l12 sig_type=std_logic lab=vss}
T {slot 2 shifter} 460 90 0 0 0.2 0.2 {}
C {huitra_ls.sym} 840 0 0 0 {name=xls3}
C {lab_pin.sym} 720 -40 0 0 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 960 -40 2 0 {name=l14 sig_type=std_logic lab=h3}
C {lab_pin.sym} 960 -20 2 0 {name=l15 sig_type=std_logic lab=h3b}
C {lab_pin.sym} 960 0 2 0 {name=l16 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 960 20 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 40 2 0 {name=l18 sig_type=std_logic lab=vss}
T {slot 3 shifter} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 0 0 0 {name=MNSAa l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l19 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 1080 -30 2 0 {name=l20 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1080 30 2 0 {name=l21 sig_type=std_logic lab=nsa}
C {lab_pin.sym} 1080 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {s1 or s3, waits for pb off} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MNSAb l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l23 sig_type=std_logic lab=h3b}
C {lab_pin.sym} 1400 -30 2 0 {name=l24 sig_type=std_logic lab=nsa}
C {lab_pin.sym} 1400 30 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {s1 or s3, waits for pb off} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MNSAc l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 -30 2 0 {name=l28 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1720 30 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 2 0 {name=l30 sig_type=std_logic lab=vss}
T {s1 or s3, waits for pb off} 1760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=MPSAa l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 0 0 0 {name=l31 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 2040 -30 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 30 2 0 {name=l33 sig_type=std_logic lab=psa}
C {lab_pin.sym} 2040 0 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {s1 or s3, waits for pb off} 2080 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MPSAb l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l35 sig_type=std_logic lab=h3b}
C {lab_pin.sym} 2360 -30 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 30 2 0 {name=l37 sig_type=std_logic lab=psa}
C {lab_pin.sym} 2360 0 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {s1 or s3, waits for pb off} 2400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 0 {name=MPSAc l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 220 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 190 2 0 {name=l40 sig_type=std_logic lab=psa}
C {lab_pin.sym} 120 250 2 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 120 220 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {s1 or s3, waits for pb off} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=MNEAa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l43 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 190 2 0 {name=l44 sig_type=std_logic lab=ea_n}
C {lab_pin.sym} 440 250 2 0 {name=l45 sig_type=std_logic lab=nea}
C {lab_pin.sym} 440 220 2 0 {name=l46 sig_type=std_logic lab=vss}
T {pae rises after pa} 480 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 220 0 0 {name=MNEAb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l47 sig_type=std_logic lab=pa}
C {lab_pin.sym} 760 190 2 0 {name=l48 sig_type=std_logic lab=nea}
C {lab_pin.sym} 760 250 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 2 0 {name=l50 sig_type=std_logic lab=vss}
T {pae rises after pa} 800 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 220 0 0 {name=MPEAa l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 220 0 0 {name=l51 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1080 190 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 250 2 0 {name=l53 sig_type=std_logic lab=ea_n}
C {lab_pin.sym} 1080 220 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {pae rises after pa} 1120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 220 0 0 {name=MPEAb l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 220 0 0 {name=l55 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1400 190 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 250 2 0 {name=l57 sig_type=std_logic lab=ea_n}
C {lab_pin.sym} 1400 220 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {pae rises after pa} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=MNEA l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 220 0 0 {name=l59 sig_type=std_logic lab=ea_n}
C {lab_pin.sym} 1720 190 2 0 {name=l60 sig_type=std_logic lab=pae}
C {lab_pin.sym} 1720 250 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 220 2 0 {name=l62 sig_type=std_logic lab=vss}
T {pae driver, 20 fF} 1760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 220 0 0 {name=MPEA l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l63 sig_type=std_logic lab=ea_n}
C {lab_pin.sym} 2040 190 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 250 2 0 {name=l65 sig_type=std_logic lab=pae}
C {lab_pin.sym} 2040 220 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {pae driver, 20 fF} 2080 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 220 0 0 {name=MNDA1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 0 {name=l67 sig_type=std_logic lab=pae}
C {lab_pin.sym} 2360 190 2 0 {name=l68 sig_type=std_logic lab=da1}
C {lab_pin.sym} 2360 250 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 220 2 0 {name=l70 sig_type=std_logic lab=vss}
T {early-fall delay} 2400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 440 0 0 {name=MPDA1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 440 0 0 {name=l71 sig_type=std_logic lab=pae}
C {lab_pin.sym} 120 410 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 470 2 0 {name=l73 sig_type=std_logic lab=da1}
C {lab_pin.sym} 120 440 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {early-fall delay} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=MNDA2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 440 0 0 {name=l75 sig_type=std_logic lab=da1}
C {lab_pin.sym} 440 410 2 0 {name=l76 sig_type=std_logic lab=paed}
C {lab_pin.sym} 440 470 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 2 0 {name=l78 sig_type=std_logic lab=vss}
T {early-fall delay} 480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 440 0 0 {name=MPDA2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 440 0 0 {name=l79 sig_type=std_logic lab=da1}
C {lab_pin.sym} 760 410 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 470 2 0 {name=l81 sig_type=std_logic lab=paed}
C {lab_pin.sym} 760 440 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {early-fall delay} 800 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 440 0 0 {name=MNHAa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 440 0 0 {name=l83 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1080 410 2 0 {name=l84 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1080 470 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 440 2 0 {name=l86 sig_type=std_logic lab=vss}
T {pa held until pae fell} 1120 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 440 0 0 {name=MNHAb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 440 0 0 {name=l87 sig_type=std_logic lab=paed}
C {lab_pin.sym} 1400 410 2 0 {name=l88 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1400 470 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 440 2 0 {name=l90 sig_type=std_logic lab=vss}
T {pa held until pae fell} 1440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 440 0 0 {name=MPHAa l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 440 0 0 {name=l91 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1720 410 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 470 2 0 {name=l93 sig_type=std_logic lab=nha}
C {lab_pin.sym} 1720 440 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {pa held until pae fell} 1760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 440 0 0 {name=MPHAb l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 440 0 0 {name=l95 sig_type=std_logic lab=paed}
C {lab_pin.sym} 2040 410 2 0 {name=l96 sig_type=std_logic lab=nha}
C {lab_pin.sym} 2040 470 2 0 {name=l97 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 2040 440 2 0 {name=l98 sig_type=std_logic lab=vdd}
T {pa held until pae fell} 2080 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 440 0 0 {name=MNPA l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 440 0 0 {name=l99 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 2360 410 2 0 {name=l100 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2360 470 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 440 2 0 {name=l102 sig_type=std_logic lab=vss}
T {pa driver, 30 fF} 2400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 660 0 0 {name=MPPA l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 660 0 0 {name=l103 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 120 630 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 690 2 0 {name=l105 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 660 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {pa driver, 30 fF} 160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=MNQA l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 660 0 0 {name=l107 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 440 630 2 0 {name=l108 sig_type=std_logic lab=qa}
C {lab_pin.sym} 440 690 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 2 0 {name=l110 sig_type=std_logic lab=vss}
T {pab predriver} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 660 0 0 {name=MPQA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 660 0 0 {name=l111 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 760 630 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 690 2 0 {name=l113 sig_type=std_logic lab=qa}
C {lab_pin.sym} 760 660 2 0 {name=l114 sig_type=std_logic lab=vdd}
T {pab predriver} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 660 0 0 {name=MNPAB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 660 0 0 {name=l115 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1080 630 2 0 {name=l116 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1080 690 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 660 2 0 {name=l118 sig_type=std_logic lab=vss}
T {pab driver, 30 fF} 1120 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 660 0 0 {name=MPPAB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 660 0 0 {name=l119 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1400 630 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 690 2 0 {name=l121 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1400 660 2 0 {name=l122 sig_type=std_logic lab=vdd}
T {pab driver, 30 fF} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 660 0 0 {name=MNSBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 660 0 0 {name=l123 sig_type=std_logic lab=h2b}
C {lab_pin.sym} 1720 630 2 0 {name=l124 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1720 690 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 660 2 0 {name=l126 sig_type=std_logic lab=vss}
T {waits for pa off} 1760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 660 0 0 {name=MNSBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 660 0 0 {name=l127 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2040 630 2 0 {name=l128 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2040 690 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 660 2 0 {name=l130 sig_type=std_logic lab=vss}
T {waits for pa off} 2080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 660 0 0 {name=MPSBa l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 660 0 0 {name=l131 sig_type=std_logic lab=h2b}
C {lab_pin.sym} 2360 630 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 690 2 0 {name=l133 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 2360 660 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {waits for pa off} 2400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 880 0 0 {name=MPSBb l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l135 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 850 2 0 {name=l136 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 120 910 2 0 {name=l137 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 880 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {waits for pa off} 160 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 880 0 0 {name=MNEBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 880 0 0 {name=l139 sig_type=std_logic lab=sb}
C {lab_pin.sym} 440 850 2 0 {name=l140 sig_type=std_logic lab=eb_n}
C {lab_pin.sym} 440 910 2 0 {name=l141 sig_type=std_logic lab=neb}
C {lab_pin.sym} 440 880 2 0 {name=l142 sig_type=std_logic lab=vss}
T {pbe rises after pb} 480 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 880 0 0 {name=MNEBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 880 0 0 {name=l143 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 850 2 0 {name=l144 sig_type=std_logic lab=neb}
C {lab_pin.sym} 760 910 2 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 880 2 0 {name=l146 sig_type=std_logic lab=vss}
T {pbe rises after pb} 800 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 880 0 0 {name=MPEBa l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 880 0 0 {name=l147 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1080 850 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 910 2 0 {name=l149 sig_type=std_logic lab=eb_n}
C {lab_pin.sym} 1080 880 2 0 {name=l150 sig_type=std_logic lab=vdd}
T {pbe rises after pb} 1120 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 880 0 0 {name=MPEBb l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 880 0 0 {name=l151 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 850 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 910 2 0 {name=l153 sig_type=std_logic lab=eb_n}
C {lab_pin.sym} 1400 880 2 0 {name=l154 sig_type=std_logic lab=vdd}
T {pbe rises after pb} 1440 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 880 0 0 {name=MNEB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 880 0 0 {name=l155 sig_type=std_logic lab=eb_n}
C {lab_pin.sym} 1720 850 2 0 {name=l156 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 1720 910 2 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 880 2 0 {name=l158 sig_type=std_logic lab=vss}
T {pbe driver, 20 fF} 1760 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 880 0 0 {name=MPEB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 880 0 0 {name=l159 sig_type=std_logic lab=eb_n}
C {lab_pin.sym} 2040 850 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 910 2 0 {name=l161 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 2040 880 2 0 {name=l162 sig_type=std_logic lab=vdd}
T {pbe driver, 20 fF} 2080 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 880 0 0 {name=MNDB1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 880 0 0 {name=l163 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 2360 850 2 0 {name=l164 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2360 910 2 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 880 2 0 {name=l166 sig_type=std_logic lab=vss}
T {early-fall delay} 2400 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=MPDB1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1100 0 0 {name=l167 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 120 1070 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1130 2 0 {name=l169 sig_type=std_logic lab=db1}
C {lab_pin.sym} 120 1100 2 0 {name=l170 sig_type=std_logic lab=vdd}
T {early-fall delay} 160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 0 {name=MNDB2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1100 0 0 {name=l171 sig_type=std_logic lab=db1}
C {lab_pin.sym} 440 1070 2 0 {name=l172 sig_type=std_logic lab=pbed}
C {lab_pin.sym} 440 1130 2 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1100 2 0 {name=l174 sig_type=std_logic lab=vss}
T {early-fall delay} 480 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1100 0 0 {name=MPDB2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1100 0 0 {name=l175 sig_type=std_logic lab=db1}
C {lab_pin.sym} 760 1070 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1130 2 0 {name=l177 sig_type=std_logic lab=pbed}
C {lab_pin.sym} 760 1100 2 0 {name=l178 sig_type=std_logic lab=vdd}
T {early-fall delay} 800 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1100 0 0 {name=MNHBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1100 0 0 {name=l179 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1080 1070 2 0 {name=l180 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 1080 1130 2 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1100 2 0 {name=l182 sig_type=std_logic lab=vss}
T {pb held until pbe fell} 1120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1100 0 0 {name=MNHBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1100 0 0 {name=l183 sig_type=std_logic lab=pbed}
C {lab_pin.sym} 1400 1070 2 0 {name=l184 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 1400 1130 2 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1100 2 0 {name=l186 sig_type=std_logic lab=vss}
T {pb held until pbe fell} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1100 0 0 {name=MPHBa l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1100 0 0 {name=l187 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1720 1070 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1130 2 0 {name=l189 sig_type=std_logic lab=nhb}
C {lab_pin.sym} 1720 1100 2 0 {name=l190 sig_type=std_logic lab=vdd}
T {pb held until pbe fell} 1760 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1100 0 0 {name=MPHBb l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1100 0 0 {name=l191 sig_type=std_logic lab=pbed}
C {lab_pin.sym} 2040 1070 2 0 {name=l192 sig_type=std_logic lab=nhb}
C {lab_pin.sym} 2040 1130 2 0 {name=l193 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 2040 1100 2 0 {name=l194 sig_type=std_logic lab=vdd}
T {pb held until pbe fell} 2080 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1100 0 0 {name=MNPB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1100 0 0 {name=l195 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 2360 1070 2 0 {name=l196 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2360 1130 2 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1100 2 0 {name=l198 sig_type=std_logic lab=vss}
T {pb driver, 30 fF} 2400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1320 0 0 {name=MPPB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1320 0 0 {name=l199 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 120 1290 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1350 2 0 {name=l201 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 1320 2 0 {name=l202 sig_type=std_logic lab=vdd}
T {pb driver, 30 fF} 160 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1320 0 0 {name=MNQB l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1320 0 0 {name=l203 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 440 1290 2 0 {name=l204 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1350 2 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1320 2 0 {name=l206 sig_type=std_logic lab=vss}
T {pbb predriver} 480 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1320 0 0 {name=MPQB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1320 0 0 {name=l207 sig_type=std_logic lab=pb_n}
C {lab_pin.sym} 760 1290 2 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1350 2 0 {name=l209 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 1320 2 0 {name=l210 sig_type=std_logic lab=vdd}
T {pbb predriver} 800 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1320 0 0 {name=MNPBB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1320 0 0 {name=l211 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1080 1290 2 0 {name=l212 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1080 1350 2 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1320 2 0 {name=l214 sig_type=std_logic lab=vss}
T {pbb driver, 30 fF} 1120 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1320 0 0 {name=MPPBB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1320 0 0 {name=l215 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 1290 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1350 2 0 {name=l217 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1400 1320 2 0 {name=l218 sig_type=std_logic lab=vdd}
T {pbb driver, 30 fF} 1440 1310 0 0 0.2 0.2 {}
