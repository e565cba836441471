v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Huitra phase generator: slots (1.2 V) -> shifters -> request latch -> non-overlap and early-fall logic -> switch drivers (3.3 V)} -800 -420 0 0 0.35 0.35 {}
T {The request for pa is a set-reset latch: set by slot 3, cleared by slot 2 and by pd33, so pa and pae stay high across the hand-over
from slot 3 to slot 1 (s1 is not needed). Each gate is drawn with its PMOS to the vdd rail above and its NMOS to the vss rail below;
the feedback between the two halves (pa, pb, sa, sb) and the latch's cross-coupling go by label.} -800 -380 0 0 0.2 0.2 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=pd33}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=s2}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=s3}
C {opin.sym} 2100 -160 0 0 {name=p4 lab=pa}
C {opin.sym} 2100 -120 0 0 {name=p5 lab=pab}
C {opin.sym} 2100 -80 0 0 {name=p6 lab=pae}
C {opin.sym} 2100 540 0 0 {name=p7 lab=pb}
C {opin.sym} 2100 580 0 0 {name=p8 lab=pbb}
C {opin.sym} 2100 620 0 0 {name=p9 lab=pbe}
C {iopin.sym} -800 -80 0 0 {name=p10 lab=vdd12}
C {iopin.sym} -800 -40 0 0 {name=p11 lab=vdd}
C {iopin.sym} -800 0 0 0 {name=p12 lab=vss}
C {huitra_ls.sym} -560 0 0 0 {name=xls3}
N -680 -40 -760 -40 {lab=}
C {lab_pin.sym} -760 -40 0 0 {name=l1 sig_type=std_logic lab=s3}
C {lab_pin.sym} -440 0 2 0 {name=l2 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -440 20 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 40 2 0 {name=l4 sig_type=std_logic lab=vss}
T {slot 3 shifter} -640 70 0 0 0.15 0.15 {}
N -440 -40 -300 -40 {lab=}
N -300 -40 -300 0 {lab=}
N -300 0 -240 0 {lab=}
C {lab_wire.sym} -360 -40 0 0 {name=l5 sig_type=std_logic lab=h3}
N -440 -20 -420 -20 {lab=}
C {lab_pin.sym} -420 -20 2 0 {name=l6 sig_type=std_logic lab=h3b}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -120 0 0 {name=MPQN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -120 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -50 0 0 {name=MPQN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -50 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 60 0 0 {name=MNQN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 60 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 60 0 0 {name=MNQN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 60 2 0 {name=l10 sig_type=std_logic lab=vss}
N -180 -150 -180 -200 {lab=}
N -180 -90 -180 -80 {lab=nr1}
C {lab_wire.sym} -180 -90 0 0 {name=l11 sig_type=std_logic lab=nr1}
N -180 -20 -180 0 {lab=}
N -180 0 -180 30 {lab=}
N -180 0 -100 0 {lab=}
N -100 0 -100 30 {lab=}
N -100 0 -40 0 {lab=}
N -180 90 -180 200 {lab=}
N -100 90 -100 200 {lab=}
N -220 -120 -240 -120 {lab=}
N -240 -120 -240 0 {lab=}
N -240 0 -240 60 {lab=}
N -240 60 -220 60 {lab=}
N -220 -50 -260 -50 {lab=}
N -260 -50 -260 140 {lab=}
N -260 140 -160 140 {lab=}
N -160 140 -160 60 {lab=}
N -160 60 -140 60 {lab=}
C {lab_pin.sym} -260 140 0 0 {name=l12 sig_type=std_logic lab=q}
C {lab_wire.sym} -140 0 0 0 {name=l13 sig_type=std_logic lab=qn}
T {MPQN1-2, MNQN1-2: qn = NOR(h3, q), set by slot 3; PMOS 1u, 2-high stack} -170 150 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 0 2 0 {name=l14 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -160 0 0 {name=MPQ1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -160 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -90 0 0 {name=MPQ2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -20 0 0 {name=MPQ3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -20 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MNQ1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 80 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 80 0 0 {name=MNQ2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 80 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 80 0 0 {name=MNQ3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 2 0 {name=l20 sig_type=std_logic lab=vss}
N 120 -190 120 -200 {lab=}
N 120 -130 120 -120 {lab=}
C {lab_wire.sym} 120 -130 0 0 {name=l21 sig_type=std_logic lab=nq1}
N 120 -60 120 -50 {lab=}
C {lab_wire.sym} 120 -60 0 0 {name=l22 sig_type=std_logic lab=nq2}
N 120 10 120 20 {lab=}
N 120 20 120 50 {lab=}
N 120 20 200 20 {lab=}
N 200 20 200 50 {lab=}
N 200 20 280 20 {lab=}
N 280 20 280 50 {lab=}
N 280 20 340 20 {lab=}
C {lab_wire.sym} 320 20 0 0 {name=l23 sig_type=std_logic lab=q}
N 120 110 120 200 {lab=}
N 200 110 200 200 {lab=}
N 280 110 280 200 {lab=}
N 80 -160 60 -160 {lab=}
N 60 -160 60 80 {lab=}
N 60 80 80 80 {lab=}
C {lab_pin.sym} 60 -160 0 0 {name=l24 sig_type=std_logic lab=h2}
N 80 -90 40 -90 {lab=}
N 40 -90 40 150 {lab=}
N 40 150 140 150 {lab=}
N 140 150 140 80 {lab=}
N 140 80 160 80 {lab=}
C {lab_pin.sym} 40 -90 0 0 {name=l25 sig_type=std_logic lab=pd33}
N 80 -20 20 -20 {lab=}
N 20 -20 20 170 {lab=}
N 20 170 220 170 {lab=}
N 220 170 220 80 {lab=}
N 220 80 240 80 {lab=}
C {lab_pin.sym} 20 -20 0 0 {name=l26 sig_type=std_logic lab=qn}
T {MPQ1-3, MNQ1-3: q = NOR(h2, pd33, qn), the latch cleared by slot 2 and in power-down;
PMOS 1.5u for a 3-high stack} 300 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -160 0 0 {name=MPSAa l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -160 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -90 0 0 {name=MPSAb l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -20 0 0 {name=MPSAc l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -20 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 80 0 0 {name=MNSAa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 80 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 80 0 0 {name=MNSAb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 80 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 0 {name=MNSAc l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 80 2 0 {name=l32 sig_type=std_logic lab=vss}
N 580 -190 580 -200 {lab=}
N 580 -130 580 -120 {lab=}
C {lab_wire.sym} 580 -130 0 0 {name=l33 sig_type=std_logic lab=psa}
N 580 -60 580 -50 {lab=}
C {lab_wire.sym} 580 -60 0 0 {name=l34 sig_type=std_logic lab=psb}
N 580 10 580 20 {lab=}
N 580 20 580 50 {lab=}
N 580 20 660 20 {lab=}
N 660 20 660 50 {lab=}
N 660 20 740 20 {lab=}
N 740 20 740 50 {lab=}
N 740 20 760 20 {lab=}
N 760 20 760 0 {lab=}
N 760 0 800 0 {lab=}
C {lab_wire.sym} 750 20 0 0 {name=l35 sig_type=std_logic lab=sa}
N 580 110 580 200 {lab=}
N 660 110 660 200 {lab=}
N 740 110 740 200 {lab=}
N 540 -160 520 -160 {lab=}
N 520 -160 520 80 {lab=}
N 520 80 540 80 {lab=}
C {lab_pin.sym} 520 -160 0 0 {name=l36 sig_type=std_logic lab=qn}
N 540 -90 500 -90 {lab=}
N 500 -90 500 150 {lab=}
N 500 150 600 150 {lab=}
N 600 150 600 80 {lab=}
N 600 80 620 80 {lab=}
C {lab_pin.sym} 500 -90 0 0 {name=l37 sig_type=std_logic lab=h2}
N 540 -20 480 -20 {lab=}
N 480 -20 480 170 {lab=}
N 480 170 680 170 {lab=}
N 680 170 680 80 {lab=}
N 680 80 700 80 {lab=}
C {lab_pin.sym} 480 -20 0 0 {name=l38 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MNSAK l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 80 2 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 80 0 0 {name=l129 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 420 20 2 0 {name=l130 sig_type=std_logic lab=sa}
N 420 20 420 50 {lab=sa}
N 420 110 420 200 {lab=vss}
T {MNSAK: parks sa low with pd33 (minimum size, off while running).
sa breaks the loop pae -> paed -> pa_n -> pa -> ea_n -> pae
(six inversions, a latch). Without it sa is low in power-down only
through qn, h3 and the sequencer's reset, and the operating point's
gmin stepping stalled where that loop flips (wakeup, sf_hot)} 300 230 0 0 0.15 0.15 {}
T {MPSAa-c, MNSAa-c: sa = request for pa (latch),
ended by slot 2 at once, waits for pb off;
PMOS 3u for a 3-high stack} 760 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=MPEAa l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -60 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -60 0 0 {name=MPEAb l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -60 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 50 0 0 {name=MNEAa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 50 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MNEAb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 120 2 0 {name=l42 sig_type=std_logic lab=vss}
N 860 -90 860 -200 {lab=}
N 940 -90 940 -200 {lab=}
N 860 -30 860 0 {lab=}
N 860 0 860 20 {lab=}
N 940 -30 940 0 {lab=}
N 860 0 940 0 {lab=}
N 940 0 1000 0 {lab=}
N 860 80 860 90 {lab=nea}
C {lab_wire.sym} 860 90 0 0 {name=l43 sig_type=std_logic lab=nea}
N 860 150 860 200 {lab=}
N 820 -60 800 -60 {lab=}
N 800 -60 800 0 {lab=}
N 800 0 800 50 {lab=}
N 800 50 820 50 {lab=}
N 900 -60 880 -60 {lab=}
N 880 -60 880 -150 {lab=}
N 880 -150 780 -150 {lab=}
N 780 -150 780 120 {lab=}
N 780 120 820 120 {lab=}
C {lab_pin.sym} 780 120 0 0 {name=l44 sig_type=std_logic lab=pa}
C {lab_wire.sym} 980 0 0 0 {name=l45 sig_type=std_logic lab=ea_n}
T {MPEAa,b, MNEAa,b: pae rises after pa} 870 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=MPEA l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -60 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=MNEA l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 60 2 0 {name=l47 sig_type=std_logic lab=vss}
N 1060 -90 1060 -200 {lab=vdd}
N 1060 90 1060 200 {lab=vss}
N 1060 -30 1060 0 {lab=pae}
N 1060 0 1060 30 {lab=pae}
N 1060 0 1120 0 {lab=pae}
N 1020 -60 1000 -60 {lab=}
N 1000 -60 1000 0 {lab=}
N 1000 0 1000 60 {lab=}
N 1000 60 1020 60 {lab=}
C {lab_wire.sym} 1100 0 0 0 {name=l48 sig_type=std_logic lab=pae}
T {MPEA, MNEA: pae driver, 20 fF} 1070 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -60 0 0 {name=MPDA1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -60 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 60 0 0 {name=MNDA1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 60 2 0 {name=l50 sig_type=std_logic lab=vss}
N 1180 -90 1180 -200 {lab=vdd}
N 1180 90 1180 200 {lab=vss}
N 1180 -30 1180 0 {lab=da1}
N 1180 0 1180 30 {lab=da1}
N 1180 0 1240 0 {lab=da1}
N 1140 -60 1120 -60 {lab=}
N 1120 -60 1120 0 {lab=}
N 1120 0 1120 60 {lab=}
N 1120 60 1140 60 {lab=}
C {lab_wire.sym} 1220 0 0 0 {name=l51 sig_type=std_logic lab=da1}
T {MPDA1, MNDA1:
early-fall delay} 1190 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=MPDA2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -60 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MNDA2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 60 2 0 {name=l53 sig_type=std_logic lab=vss}
N 1300 -90 1300 -200 {lab=vdd}
N 1300 90 1300 200 {lab=vss}
N 1300 -30 1300 0 {lab=paed}
N 1300 0 1300 30 {lab=paed}
N 1300 0 1360 0 {lab=paed}
N 1260 -60 1240 -60 {lab=}
N 1240 -60 1240 0 {lab=}
N 1240 0 1240 60 {lab=}
N 1240 60 1260 60 {lab=}
C {lab_wire.sym} 1340 0 0 0 {name=l54 sig_type=std_logic lab=paed}
T {MPDA2, MNDA2:
early-fall delay} 1310 100 0 0 0.15 0.15 {}
C {lab_wire.sym} 1120 0 0 0 {name=l55 sig_type=std_logic lab=pae}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -120 0 0 {name=MPHAa l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -120 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -50 0 0 {name=MPHAb l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -50 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 60 0 0 {name=MNHAa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 60 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 60 0 0 {name=MNHAb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 60 2 0 {name=l59 sig_type=std_logic lab=vss}
N 1440 -150 1440 -200 {lab=}
N 1440 -90 1440 -80 {lab=nha}
C {lab_wire.sym} 1440 -90 0 0 {name=l60 sig_type=std_logic lab=nha}
N 1440 -20 1440 0 {lab=}
N 1440 0 1440 30 {lab=}
N 1440 0 1520 0 {lab=}
N 1520 0 1520 30 {lab=}
N 1520 0 1580 0 {lab=}
N 1440 90 1440 200 {lab=}
N 1520 90 1520 200 {lab=}
N 1400 -120 1380 -120 {lab=}
N 1380 -120 1380 0 {lab=}
N 1380 0 1380 60 {lab=}
N 1380 60 1400 60 {lab=}
N 1400 -50 1360 -50 {lab=}
N 1360 -50 1360 0 {lab=}
N 1360 0 1360 140 {lab=}
N 1360 140 1460 140 {lab=}
N 1460 140 1460 60 {lab=}
N 1460 60 1480 60 {lab=}
C {lab_pin.sym} 1380 -120 0 0 {name=l61 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=pa_n}
T {MPHAa,b, MNHAa,b: pa held until pae fell} 1450 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -60 0 0 {name=MPPA l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -60 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 60 0 0 {name=MNPA l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 60 2 0 {name=l64 sig_type=std_logic lab=vss}
N 1640 -90 1640 -200 {lab=vdd}
N 1640 90 1640 200 {lab=vss}
N 1640 -30 1640 0 {lab=pa}
N 1640 0 1640 30 {lab=pa}
N 1640 0 1700 0 {lab=pa}
N 1600 -60 1580 -60 {lab=}
N 1580 -60 1580 0 {lab=}
N 1580 0 1580 60 {lab=}
N 1580 60 1600 60 {lab=}
C {lab_wire.sym} 1680 0 0 0 {name=l65 sig_type=std_logic lab=pa}
T {MPPA, MNPA: pa driver, 30 fF} 1650 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 0 2 0 {name=l66 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -60 0 0 {name=MPQA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -60 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 60 0 0 {name=MNQA l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 60 2 0 {name=l68 sig_type=std_logic lab=vss}
N 1800 -90 1800 -200 {lab=vdd}
N 1800 90 1800 200 {lab=vss}
N 1800 -30 1800 0 {lab=qa}
N 1800 0 1800 30 {lab=qa}
N 1800 0 1860 0 {lab=qa}
N 1760 -60 1740 -60 {lab=}
N 1740 -60 1740 0 {lab=}
N 1740 0 1740 60 {lab=}
N 1740 60 1760 60 {lab=}
C {lab_wire.sym} 1840 0 0 0 {name=l69 sig_type=std_logic lab=qa}
T {MPQA, MNQA: pab predriver} 1810 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1740 0 0 0 {name=l70 sig_type=std_logic lab=pa_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -60 0 0 {name=MPPAB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -60 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=MNPAB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 60 2 0 {name=l72 sig_type=std_logic lab=vss}
N 1920 -90 1920 -200 {lab=vdd}
N 1920 90 1920 200 {lab=vss}
N 1920 -30 1920 0 {lab=pab}
N 1920 0 1920 30 {lab=pab}
N 1920 0 1980 0 {lab=pab}
N 1880 -60 1860 -60 {lab=}
N 1860 -60 1860 0 {lab=}
N 1860 0 1860 60 {lab=}
N 1860 60 1880 60 {lab=}
C {lab_wire.sym} 1960 0 0 0 {name=l73 sig_type=std_logic lab=pab}
T {MPPAB, MNPAB: pab driver, 30 fF} 1930 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1980 0 2 0 {name=l74 sig_type=std_logic lab=pab}
C {huitra_ls.sym} -560 700 0 0 {name=xls2}
N -680 660 -760 660 {lab=}
C {lab_pin.sym} -760 660 0 0 {name=l75 sig_type=std_logic lab=s2}
C {lab_pin.sym} -440 700 2 0 {name=l76 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -440 720 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 740 2 0 {name=l78 sig_type=std_logic lab=vss}
T {slot 2 shifter} -640 770 0 0 0.15 0.15 {}
N -440 660 -420 660 {lab=}
C {lab_pin.sym} -420 660 2 0 {name=l79 sig_type=std_logic lab=h2}
N -440 680 -300 680 {lab=}
N -300 680 -300 700 {lab=}
N -300 700 -240 700 {lab=}
C {lab_wire.sym} -360 680 0 0 {name=l80 sig_type=std_logic lab=h2b}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 580 0 0 {name=MPSBa l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 580 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 650 0 0 {name=MPSBb l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 650 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 760 0 0 {name=MNSBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 760 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 760 0 0 {name=MNSBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 760 2 0 {name=l84 sig_type=std_logic lab=vss}
N -180 550 -180 500 {lab=}
N -180 610 -180 620 {lab=nsb}
C {lab_wire.sym} -180 610 0 0 {name=l85 sig_type=std_logic lab=nsb}
N -180 680 -180 700 {lab=}
N -180 700 -180 730 {lab=}
N -180 700 -100 700 {lab=}
N -100 700 -100 730 {lab=}
N -100 700 -40 700 {lab=}
N -180 790 -180 900 {lab=}
N -100 790 -100 900 {lab=}
N -220 580 -240 580 {lab=}
N -240 580 -240 700 {lab=}
N -240 700 -240 760 {lab=}
N -240 760 -220 760 {lab=}
N -220 650 -260 650 {lab=}
N -260 650 -260 840 {lab=}
N -260 840 -160 840 {lab=}
N -160 840 -160 760 {lab=}
N -160 760 -140 760 {lab=}
C {lab_pin.sym} -260 840 0 0 {name=l86 sig_type=std_logic lab=pa}
C {lab_wire.sym} -140 700 0 0 {name=l87 sig_type=std_logic lab=sb}
T {MPSBa,b, MNSBa,b: sb = slot 2 request, waits for pa off} -170 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPEBa l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 640 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 640 0 0 {name=MPEBb l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 640 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNEBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MNEBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 2 0 {name=l91 sig_type=std_logic lab=vss}
N 20 610 20 500 {lab=}
N 100 610 100 500 {lab=}
N 20 670 20 700 {lab=}
N 20 700 20 720 {lab=}
N 100 670 100 700 {lab=}
N 20 700 100 700 {lab=}
N 100 700 160 700 {lab=}
N 20 780 20 790 {lab=neb}
C {lab_wire.sym} 20 790 0 0 {name=l92 sig_type=std_logic lab=neb}
N 20 850 20 900 {lab=}
N -20 640 -40 640 {lab=}
N -40 640 -40 700 {lab=}
N -40 700 -40 750 {lab=}
N -40 750 -20 750 {lab=}
N 60 640 40 640 {lab=}
N 40 640 40 550 {lab=}
N 40 550 -60 550 {lab=}
N -60 550 -60 820 {lab=}
N -60 820 -20 820 {lab=}
C {lab_pin.sym} -60 820 0 0 {name=l93 sig_type=std_logic lab=pb}
C {lab_wire.sym} 140 700 0 0 {name=l94 sig_type=std_logic lab=eb_n}
T {MPEBa,b, MNEBa,b: pbe rises after pb} 30 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MPEB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 640 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MNEB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 760 2 0 {name=l96 sig_type=std_logic lab=vss}
N 220 610 220 500 {lab=vdd}
N 220 790 220 900 {lab=vss}
N 220 670 220 700 {lab=pbe}
N 220 700 220 730 {lab=pbe}
N 220 700 280 700 {lab=pbe}
N 180 640 160 640 {lab=}
N 160 640 160 700 {lab=}
N 160 700 160 760 {lab=}
N 160 760 180 760 {lab=}
C {lab_wire.sym} 260 700 0 0 {name=l97 sig_type=std_logic lab=pbe}
T {MPEB, MNEB: pbe driver, 20 fF} 230 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 640 0 0 {name=MPDB1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 640 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 760 0 0 {name=MNDB1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 760 2 0 {name=l99 sig_type=std_logic lab=vss}
N 340 610 340 500 {lab=vdd}
N 340 790 340 900 {lab=vss}
N 340 670 340 700 {lab=db1}
N 340 700 340 730 {lab=db1}
N 340 700 400 700 {lab=db1}
N 300 640 280 640 {lab=}
N 280 640 280 700 {lab=}
N 280 700 280 760 {lab=}
N 280 760 300 760 {lab=}
C {lab_wire.sym} 380 700 0 0 {name=l100 sig_type=std_logic lab=db1}
T {MPDB1, MNDB1:
early-fall delay} 350 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 640 0 0 {name=MPDB2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 640 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 760 0 0 {name=MNDB2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 760 2 0 {name=l102 sig_type=std_logic lab=vss}
N 460 610 460 500 {lab=vdd}
N 460 790 460 900 {lab=vss}
N 460 670 460 700 {lab=pbed}
N 460 700 460 730 {lab=pbed}
N 460 700 520 700 {lab=pbed}
N 420 640 400 640 {lab=}
N 400 640 400 700 {lab=}
N 400 700 400 760 {lab=}
N 400 760 420 760 {lab=}
C {lab_wire.sym} 500 700 0 0 {name=l103 sig_type=std_logic lab=pbed}
T {MPDB2, MNDB2:
early-fall delay} 470 800 0 0 0.15 0.15 {}
C {lab_wire.sym} 280 700 0 0 {name=l104 sig_type=std_logic lab=pbe}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 580 0 0 {name=MPHBa l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 580 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 650 0 0 {name=MPHBb l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 650 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 760 0 0 {name=MNHBa l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 760 2 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 760 0 0 {name=MNHBb l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 760 2 0 {name=l108 sig_type=std_logic lab=vss}
N 600 550 600 500 {lab=}
N 600 610 600 620 {lab=nhb}
C {lab_wire.sym} 600 610 0 0 {name=l109 sig_type=std_logic lab=nhb}
N 600 680 600 700 {lab=}
N 600 700 600 730 {lab=}
N 600 700 680 700 {lab=}
N 680 700 680 730 {lab=}
N 680 700 740 700 {lab=}
N 600 790 600 900 {lab=}
N 680 790 680 900 {lab=}
N 560 580 540 580 {lab=}
N 540 580 540 700 {lab=}
N 540 700 540 760 {lab=}
N 540 760 560 760 {lab=}
N 560 650 520 650 {lab=}
N 520 650 520 700 {lab=}
N 520 700 520 840 {lab=}
N 520 840 620 840 {lab=}
N 620 840 620 760 {lab=}
N 620 760 640 760 {lab=}
C {lab_pin.sym} 540 580 0 0 {name=l110 sig_type=std_logic lab=sb}
C {lab_wire.sym} 640 700 0 0 {name=l111 sig_type=std_logic lab=pb_n}
T {MPHBa,b, MNHBa,b: pb held until pbe fell} 610 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 640 0 0 {name=MPPB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 640 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 760 0 0 {name=MNPB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 760 2 0 {name=l113 sig_type=std_logic lab=vss}
N 800 610 800 500 {lab=vdd}
N 800 790 800 900 {lab=vss}
N 800 670 800 700 {lab=pb}
N 800 700 800 730 {lab=pb}
N 800 700 860 700 {lab=pb}
N 760 640 740 640 {lab=}
N 740 640 740 700 {lab=}
N 740 700 740 760 {lab=}
N 740 760 760 760 {lab=}
C {lab_wire.sym} 840 700 0 0 {name=l114 sig_type=std_logic lab=pb}
T {MPPB, MNPB: pb driver, 30 fF} 810 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 700 2 0 {name=l115 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 640 0 0 {name=MPQB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 640 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 760 0 0 {name=MNQB l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 760 2 0 {name=l117 sig_type=std_logic lab=vss}
N 960 610 960 500 {lab=vdd}
N 960 790 960 900 {lab=vss}
N 960 670 960 700 {lab=qb}
N 960 700 960 730 {lab=qb}
N 960 700 1020 700 {lab=qb}
N 920 640 900 640 {lab=}
N 900 640 900 700 {lab=}
N 900 700 900 760 {lab=}
N 900 760 920 760 {lab=}
C {lab_wire.sym} 1000 700 0 0 {name=l118 sig_type=std_logic lab=qb}
T {MPQB, MNQB: pbb predriver} 970 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 700 0 0 {name=l119 sig_type=std_logic lab=pb_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 640 0 0 {name=MPPBB l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 640 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 760 0 0 {name=MNPBB l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 760 2 0 {name=l121 sig_type=std_logic lab=vss}
N 1080 610 1080 500 {lab=vdd}
N 1080 790 1080 900 {lab=vss}
N 1080 670 1080 700 {lab=pbb}
N 1080 700 1080 730 {lab=pbb}
N 1080 700 1140 700 {lab=pbb}
N 1040 640 1020 640 {lab=}
N 1020 640 1020 700 {lab=}
N 1020 700 1020 760 {lab=}
N 1020 760 1040 760 {lab=}
C {lab_wire.sym} 1120 700 0 0 {name=l122 sig_type=std_logic lab=pbb}
T {MPPBB, MNPBB: pbb driver, 30 fF} 1090 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1140 700 2 0 {name=l123 sig_type=std_logic lab=pbb}
N -300 -200 -180 -200 {lab=vdd}
N -180 -200 120 -200 {lab=vdd}
N 120 -200 580 -200 {lab=vdd}
N 580 -200 860 -200 {lab=vdd}
N 860 -200 940 -200 {lab=vdd}
N 940 -200 1060 -200 {lab=vdd}
N 1060 -200 1180 -200 {lab=vdd}
N 1180 -200 1300 -200 {lab=vdd}
N 1300 -200 1440 -200 {lab=vdd}
N 1440 -200 1640 -200 {lab=vdd}
N 1640 -200 1800 -200 {lab=vdd}
N 1800 -200 1920 -200 {lab=vdd}
C {lab_pin.sym} -300 -200 0 0 {name=l124 sig_type=std_logic lab=vdd}
N -300 200 -180 200 {lab=vss}
N -180 200 -100 200 {lab=vss}
N -100 200 120 200 {lab=vss}
N 120 200 200 200 {lab=vss}
N 200 200 280 200 {lab=vss}
N 280 200 420 200 {lab=vss}
N 420 200 580 200 {lab=vss}
N 580 200 660 200 {lab=vss}
N 660 200 740 200 {lab=vss}
N 740 200 860 200 {lab=vss}
N 860 200 1060 200 {lab=vss}
N 1060 200 1180 200 {lab=vss}
N 1180 200 1300 200 {lab=vss}
N 1300 200 1440 200 {lab=vss}
N 1440 200 1520 200 {lab=vss}
N 1520 200 1640 200 {lab=vss}
N 1640 200 1800 200 {lab=vss}
N 1800 200 1920 200 {lab=vss}
C {lab_pin.sym} -300 200 0 0 {name=l125 sig_type=std_logic lab=vss}
N -300 500 -180 500 {lab=vdd}
N -180 500 20 500 {lab=vdd}
N 20 500 100 500 {lab=vdd}
N 100 500 220 500 {lab=vdd}
N 220 500 340 500 {lab=vdd}
N 340 500 460 500 {lab=vdd}
N 460 500 600 500 {lab=vdd}
N 600 500 800 500 {lab=vdd}
N 800 500 960 500 {lab=vdd}
N 960 500 1080 500 {lab=vdd}
C {lab_pin.sym} -300 500 0 0 {name=l126 sig_type=std_logic lab=vdd}
N -300 900 -180 900 {lab=vss}
N -180 900 -100 900 {lab=vss}
N -100 900 20 900 {lab=vss}
N 20 900 220 900 {lab=vss}
N 220 900 340 900 {lab=vss}
N 340 900 460 900 {lab=vss}
N 460 900 600 900 {lab=vss}
N 600 900 680 900 {lab=vss}
N 680 900 800 900 {lab=vss}
N 800 900 960 900 {lab=vss}
N 960 900 1080 900 {lab=vss}
C {lab_pin.sym} -300 900 0 0 {name=l127 sig_type=std_logic lab=vss}
