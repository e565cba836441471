v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=pa}
C {iopin.sym} -400 120 0 0 {name=p4 lab=pab}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pae}
C {iopin.sym} -400 200 0 0 {name=p6 lab=pb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=pbb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=pbe}
C {iopin.sym} -400 320 0 0 {name=p9 lab=pd33}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {huitra_ncell.sym} 220 0 0 0 {name=xn}
C {lab_pin.sym} 100 -80 0 0 {name=l1 sig_type=std_logic lab=nio}
C {lab_pin.sym} 100 -60 0 0 {name=l2 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 100 -40 0 0 {name=l101 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 100 -20 0 0 {name=l201 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 100 0 0 0 {name=l202 sig_type=std_logic lab=nxs}
C {lab_pin.sym} 100 20 0 0 {name=l203 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 100 40 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l5 sig_type=std_logic lab=vss}
T {NMOS cell, samples in} 120 110 0 0 0.15 0.15 {}
C {huitra_pcell.sym} 540 0 0 0 {name=xp}
C {lab_pin.sym} 420 -80 0 0 {name=l6 sig_type=std_logic lab=pio}
C {lab_pin.sym} 420 -60 0 0 {name=l7 sig_type=std_logic lab=psg}
C {lab_pin.sym} 420 -40 0 0 {name=l102 sig_type=std_logic lab=psd}
C {lab_pin.sym} 420 -20 0 0 {name=l204 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 0 0 0 {name=l205 sig_type=std_logic lab=pxs}
C {lab_pin.sym} 420 20 0 0 {name=l206 sig_type=std_logic lab=pcg}
C {lab_pin.sym} 420 40 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 80 0 0 {name=l10 sig_type=std_logic lab=vss}
T {PMOS cell, drives out} 440 110 0 0 0.15 0.15 {}
C {huitra_boot.sym} 860 0 0 0 {name=xbn}
C {lab_pin.sym} 740 -70 0 0 {name=l11 sig_type=std_logic lab=pae}
C {lab_pin.sym} 740 -50 0 0 {name=l12 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 -30 0 0 {name=l103 sig_type=std_logic lab=vl}
C {lab_pin.sym} 740 -10 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 10 0 0 {name=l13 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 740 30 0 0 {name=l105 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 740 50 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 70 0 0 {name=l15 sig_type=std_logic lab=vss}
T {NMOS cell switch drive: resets to vl,
falls to vss} 760 110 0 0 0.15 0.15 {}
C {huitra_boot.sym} 1180 0 0 0 {name=xbp}
C {lab_pin.sym} 1060 -70 0 0 {name=l16 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 1060 -50 0 0 {name=l17 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1060 -30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -10 0 0 {name=l107 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1060 10 0 0 {name=l18 sig_type=std_logic lab=psg}
C {lab_pin.sym} 1060 30 0 0 {name=l108 sig_type=std_logic lab=psd}
C {lab_pin.sym} 1060 50 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 70 0 0 {name=l20 sig_type=std_logic lab=vss}
T {PMOS cell switch drive, the same block:
resets to vss, falls to vl} 1080 110 0 0 0.15 0.15 {}
C {huitra_bref.sym} 2000 0 0 0 {name=xref}
C {lab_pin.sym} 1880 -60 0 0 {name=l109 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 1880 -40 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 -20 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1880 0 0 0 {name=l112 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1880 20 0 0 {name=l113 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1880 40 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 60 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 80 0 0 {name=l116 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1880 100 0 0 {name=l117 sig_type=std_logic lab=vn}
T {references of both switch drives} 1900 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MIN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 1360 0 0 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1400 30 2 0 {name=l23 sig_type=std_logic lab=nio}
C {lab_pin.sym} 1400 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {input switch} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 2 0 {name=l25 sig_type=std_logic lab=nio}
C {lab_pin.sym} 80 300 0 0 {name=l26 sig_type=std_logic lab=pab}
C {lab_pin.sym} 120 270 2 0 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 300 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {input switch} 140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MTN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 2 0 {name=l29 sig_type=std_logic lab=nio}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 330 2 0 {name=l31 sig_type=std_logic lab=pio}
C {lab_pin.sym} 440 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {isolation switch} 460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 300 0 0 {name=MTP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 330 2 0 {name=l33 sig_type=std_logic lab=pio}
C {lab_pin.sym} 720 300 0 0 {name=l34 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 760 270 2 0 {name=l35 sig_type=std_logic lab=nio}
C {lab_pin.sym} 760 300 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {isolation switch, carries it near 2.2 V} 780 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 300 0 0 {name=MON l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 270 2 0 {name=l37 sig_type=std_logic lab=pio}
C {lab_pin.sym} 1040 300 0 0 {name=l38 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1080 330 2 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {output switch} 1100 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 300 0 0 {name=MOP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 330 2 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 300 0 0 {name=l42 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1400 270 2 0 {name=l43 sig_type=std_logic lab=pio}
C {lab_pin.sym} 1400 300 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {output switch} 1420 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MCS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 2 0 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 600 0 0 {name=l46 sig_type=std_logic lab=pab}
C {lab_pin.sym} 120 630 2 0 {name=l47 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 120 600 2 0 {name=l48 sig_type=std_logic lab=vss}
T {clamp switch} 140 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MCR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 2 0 {name=l49 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 400 600 0 0 {name=l50 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 440 630 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 2 0 {name=l52 sig_type=std_logic lab=vss}
T {clamp, replica of the NMOS memory device} 460 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 740 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 740 570 2 0 {name=l53 sig_type=std_logic lab=nio}
C {lab_pin.sym} 740 630 2 0 {name=l54 sig_type=std_logic lab=vss}
T {io wire} 780 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1060 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 570 2 0 {name=l55 sig_type=std_logic lab=pio}
C {lab_pin.sym} 1060 630 2 0 {name=l56 sig_type=std_logic lab=vss}
T {io wire} 1100 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1380 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1380 570 2 0 {name=l57 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 1380 630 2 0 {name=l58 sig_type=std_logic lab=vss}
T {switch gate wire} 1420 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 870 2 0 {name=l59 sig_type=std_logic lab=psg}
C {lab_pin.sym} 100 930 2 0 {name=l60 sig_type=std_logic lab=vss}
T {switch gate wire} 140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 870 2 0 {name=l61 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 930 2 0 {name=l62 sig_type=std_logic lab=vss}
T {input wire} 460 940 0 0 0.15 0.15 {}
T {Parking in power-down: pd33 high holds every node that floats with all phases low.
Memory gates go to their off rail, cascode sources to the same rail, cascode gates to the other one
(the cascode then holds its io at that rail too). Minimum widths for little leakage and load,
lengths for the full supply on the gate.} 100 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=MKI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1270 2 0 {name=lMKI1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=lMKI1g sig_type=std_logic lab=pd33}
C {lab_pin.sym} 120 1330 2 0 {name=lMKI1s sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 120 1300 2 0 {name=lMKI1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1420 0 0 {name=MKI2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 2 0 {name=lMKI2d sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 80 1420 0 0 {name=lMKI2g sig_type=std_logic lab=pd33}
C {lab_pin.sym} 120 1450 2 0 {name=lMKI2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1420 2 0 {name=lMKI2b sig_type=std_logic lab=vss}
T {MKI1, MKI2: pd33 inverter
for the PMOS parks} 140 1470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MKNG l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 2 0 {name=lMKNGd sig_type=std_logic lab=ngate}
C {lab_pin.sym} 400 1300 0 0 {name=lMKNGg sig_type=std_logic lab=pd33}
C {lab_pin.sym} 440 1330 2 0 {name=lMKNGs sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1300 2 0 {name=lMKNGb sig_type=std_logic lab=vss}
T {MKNG: NMOS memory gate to vss} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1300 0 0 {name=MKNX l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1270 2 0 {name=lMKNXd sig_type=std_logic lab=nxs}
C {lab_pin.sym} 720 1300 0 0 {name=lMKNXg sig_type=std_logic lab=pd33}
C {lab_pin.sym} 760 1330 2 0 {name=lMKNXs sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1300 2 0 {name=lMKNXb sig_type=std_logic lab=vss}
T {MKNX: NMOS cascode source to vss} 780 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1300 0 0 {name=MKNC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1270 2 0 {name=lMKNCd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1300 0 0 {name=lMKNCg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 1080 1330 2 0 {name=lMKNCs sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1080 1300 2 0 {name=lMKNCb sig_type=std_logic lab=vdd}
T {MKNC: NMOS cascode gate to vdd} 1100 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1500 0 0 {name=MKPG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1470 2 0 {name=lMKPGd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1500 0 0 {name=lMKPGg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 440 1530 2 0 {name=lMKPGs sig_type=std_logic lab=pgate}
C {lab_pin.sym} 440 1500 2 0 {name=lMKPGb sig_type=std_logic lab=vdd}
T {MKPG: PMOS memory gate to vdd} 460 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1500 0 0 {name=MKPX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1470 2 0 {name=lMKPXd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1500 0 0 {name=lMKPXg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 760 1530 2 0 {name=lMKPXs sig_type=std_logic lab=pxs}
C {lab_pin.sym} 760 1500 2 0 {name=lMKPXb sig_type=std_logic lab=vdd}
T {MKPX: PMOS cascode source to vdd} 780 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1500 0 0 {name=MKPC l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1470 2 0 {name=lMKPCd sig_type=std_logic lab=pcg}
C {lab_pin.sym} 1040 1500 0 0 {name=lMKPCg sig_type=std_logic lab=pd33}
C {lab_pin.sym} 1080 1530 2 0 {name=lMKPCs sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1500 2 0 {name=lMKPCb sig_type=std_logic lab=vss}
T {MKPC: PMOS cascode gate to vss} 1100 1540 0 0 0.15 0.15 {}
T {Precharge of io before the PMOS cell samples: in the gap after pa falls the NMOS cell's io falls
towards 0.7 V while the PMOS cell's io rises, and without it the PMOS memory gate lifted both to its
own level. MPC1 and MPC2 tie nio to vp from the fall of pa until just after pbe rises (qb low); in the
gap after slot 2, qb is high and nio is left to fall towards the input level.} 100 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1800 0 0 {name=MPC1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1770 2 0 {name=lMPC1s sig_type=std_logic lab=vp}
C {lab_pin.sym} 80 1800 0 0 {name=lMPC1g sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 1830 2 0 {name=lMPC1d sig_type=std_logic lab=pcm}
C {lab_pin.sym} 120 1800 2 0 {name=lMPC1b sig_type=std_logic lab=vdd}
T {MPC1 16u/0.5u: on once pa has fallen;
16 um lifts io within the 1 ns window
(8 um left the 25 uA dip at 227 mV)} 140 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=MPC2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 2 0 {name=lMPC2s sig_type=std_logic lab=pcm}
C {lab_pin.sym} 400 1800 0 0 {name=lMPC2g sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1830 2 0 {name=lMPC2d sig_type=std_logic lab=nio}
C {lab_pin.sym} 440 1800 2 0 {name=lMPC2b sig_type=std_logic lab=vdd}
T {MPC2 16u/0.5u: on while qb is low,
the same size as MPC1} 460 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1800 0 0 {name=MQN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1770 2 0 {name=lMQNd sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 1800 0 0 {name=lMQNg sig_type=std_logic lab=pa}
C {lab_pin.sym} 760 1830 2 0 {name=lMQNs sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1800 2 0 {name=lMQNb sig_type=std_logic lab=vss}
T {MQN: qb low while pa is high;
it then floats low through the gap} 780 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1800 0 0 {name=MQP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1770 2 0 {name=lMQPs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1800 0 0 {name=lMQPg sig_type=std_logic lab=psd}
C {lab_pin.sym} 1080 1830 2 0 {name=lMQPd sig_type=std_logic lab=qb}
C {lab_pin.sym} 1080 1800 2 0 {name=lMQPb sig_type=std_logic lab=vdd}
T {MQP: qb high once psd falls, just
after pbe rises; it then floats high
until pa rises again} 1100 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1800 0 0 {name=MQK l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1770 2 0 {name=lMQKs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1800 0 0 {name=lMQKg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 1400 1830 2 0 {name=lMQKd sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 1800 2 0 {name=lMQKb sig_type=std_logic lab=vdd}
T {MQK: parks qb high (precharge off)} 1420 1840 0 0 0.15 0.15 {}
T {After slot 2 the NMOS cell's io is brought back towards its own level: MDC1 to MDC3 tie nio to vn
in the gap between the fall of pb and the rise of pa only (pbb, qb and pab all high).} 100 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2100 0 0 {name=MDC1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2070 2 0 {name=lMDC1d sig_type=std_logic lab=nio}
C {lab_pin.sym} 80 2100 0 0 {name=lMDC1g sig_type=std_logic lab=pbb}
C {lab_pin.sym} 120 2130 2 0 {name=lMDC1s sig_type=std_logic lab=dc1}
C {lab_pin.sym} 120 2100 2 0 {name=lMDC1b sig_type=std_logic lab=vss}
T {MDC1-3 4u/0.6u: NMOS dips within 61 mV at
tt, ss_cold, ff_hot, fs_cold; 8u added io
capacitance and raised the PMOS dips} 140 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2100 0 0 {name=MDC2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 2 0 {name=lMDC2d sig_type=std_logic lab=dc1}
C {lab_pin.sym} 400 2100 0 0 {name=lMDC2g sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 2130 2 0 {name=lMDC2s sig_type=std_logic lab=dc2}
C {lab_pin.sym} 440 2100 2 0 {name=lMDC2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 2100 0 0 {name=MDC3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2070 2 0 {name=lMDC3d sig_type=std_logic lab=dc2}
C {lab_pin.sym} 720 2100 0 0 {name=lMDC3g sig_type=std_logic lab=pab}
C {lab_pin.sym} 760 2130 2 0 {name=lMDC3s sig_type=std_logic lab=vn}
C {lab_pin.sym} 760 2100 2 0 {name=lMDC3b sig_type=std_logic lab=vss}
