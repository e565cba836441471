v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huitra_bref: the two references of the sampling-switch drives, from replicas of the memory devices fed by huitra_bias.
vr: a replica of the NMOS memory gate level at 25 uA, less a follower's Vgs, so it stays below every io level
of either cell (the bootstrapped switch then never sees more than vdd from gate to source). It carries the
boot capacitors' bottom plates while the switches are on and must source charge: an NMOS follower and 0.94 pF.
vl: vdd less a PMOS and an NMOS memory replica at 50 uA, about the PMOS gate level less the NMOS gate level.
It is the PMOS cell's switch-off level and the NMOS cell's boot reset level, and follows vdd as the PMOS gate
does. Both are pulled to vss in power-down, so the macro has an operating point there. 50 uA from vdd.} -40 -440 0 0 0.22 0.22 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=pd33}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=vbp}
C {iopin.sym} -300 -120 0 1 {name=p3 lab=vbn}
C {iopin.sym} 700 10 0 0 {name=p4 lab=vr}
C {iopin.sym} 1300 10 0 0 {name=p5 lab=vl}
C {iopin.sym} -300 -80 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 -40 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MR1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {10 uA: half the
bias tree's 4u/2u} 140 -230 0 0 0.15 0.15 {}
N 120 -170 120 -130 {lab=nd}
N 120 -130 120 -90 {lab=nd}
N 120 -130 60 -130 {lab=nd}
N 60 -130 60 -60 {lab=nd}
N 60 -60 80 -60 {lab=nd}
N 120 -130 240 -130 {lab=nd}
N 240 -130 240 -60 {lab=nd}
N 240 -60 280 -60 {lab=nd}
C {lab_pin.sym} 240 -130 0 1 {name=l4 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -60 0 0 {name=MR2 l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
T {level shift,
matches MR4} -20 -20 0 0 0.15 0.15 {}
N 120 -30 120 10 {lab=ne}
N 120 10 120 50 {lab=ne}
N 120 10 60 10 {lab=ne}
N 60 10 60 80 {lab=ne}
N 60 80 80 80 {lab=ne}
C {lab_pin.sym} 60 10 0 0 {name=l6 sig_type=std_logic lab=ne}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MR3 l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NMOS memory replica:
8u/2u at 25 uA} -20 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MR4 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
T {follower: sources the
bottom plates; W sets vr
0.2 to 0.3 V below io} 340 -120 0 0 0.15 0.15 {}
N 320 -30 320 10 {lab=vr}
N 320 10 320 50 {lab=vr}
N 320 10 520 10 {lab=vr}
N 520 10 520 50 {lab=vr}
N 520 10 620 10 {lab=vr}
N 620 10 700 10 {lab=vr}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MR5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 110 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l13 sig_type=std_logic lab=vss}
T {20 uA sink, as
the bias tree's 2u/2u} 340 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 0 {name=MR6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l14 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 520 110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {parks vr
in power-down} 490 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 230 0 0 {name=MR7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 1 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 230 0 0 {name=l61 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 220 260 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l63 sig_type=std_logic lab=vss}
T {parks nd: unparked, MR4
kept pushing tens of uA into
vr for microseconds after a
power-down entered while
running, as nd discharged
through MR2 and MR3 in weak
inversion; 1u/0.6u as MR6,
10 uA of MR1 is off then} 240 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 40 0 0 {name=CR model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 sig_type=std_logic lab=vss}
T {0.94 pF: a turn-on
takes about 60 fC,
dip under 0.1 V} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=ML1 l=1u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MLS l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l41 sig_type=std_logic lab=pd33}
N 920 -270 920 -230 {lab=nls}
C {lab_pin.sym} 920 -250 0 1 {name=l42 sig_type=std_logic lab=nls}
T {MLS 8u/0.5u: opens the replica chain in power-down,
where ML4 holds vl at vss (72 uA flowed without it);
full Vsg while running, a few mV at 20 uA} 940 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {PMOS memory replica:
14u/1u at 50 uA} 940 -230 0 0 0.15 0.15 {}
N 920 -170 920 -130 {lab=na}
N 920 -130 920 -90 {lab=na}
N 920 -130 860 -130 {lab=na}
N 860 -130 860 -200 {lab=na}
N 860 -200 880 -200 {lab=na}
N 860 -130 860 -60 {lab=na}
N 860 -60 880 -60 {lab=na}
C {lab_pin.sym} 920 -130 0 1 {name=l20 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=ML2 l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l21 sig_type=std_logic lab=vss}
T {NMOS memory replica:
8u/2u at 50 uA} 940 -80 0 0 0.15 0.15 {}
N 920 -30 920 10 {lab=vl}
N 920 10 920 50 {lab=vl}
N 920 10 1120 10 {lab=vl}
N 1120 10 1120 50 {lab=vl}
N 1120 10 1220 10 {lab=vl}
N 1220 10 1300 10 {lab=vl}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=ML3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 80 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {20 uA sink: pulls vl
back after each sg fall} 940 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=ML4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 80 0 0 {name=l25 sig_type=std_logic lab=pd33}
C {lab_pin.sym} 1120 110 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 80 0 1 {name=l27 sig_type=std_logic lab=vss}
T {parks vl
in power-down} 1090 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1220 40 0 0 {name=CL model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.94 pF: holds vl
through each sg fall} 1240 40 0 0 0.15 0.15 {}
C {iopin.sym} 1300 400 0 0 {name=p8 lab=vp}
T {vp: precharge level of the double cell's io before the PMOS cell samples, the PMOS
memory gate's own level from a replica diode} -100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MP1 l=1u w=19.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l42 sig_type=std_logic lab=vp}
C {lab_pin.sym} 520 430 0 1 {name=l43 sig_type=std_logic lab=vp}
T {MP1 19.2u/1u, four 4.8u fingers: replica of the PMOS
memory device (14u/1u) at 40 uA, its gate level at 29 uA, so that
after its sag io meets the PMOS switch between the
25 and 75 uA levels: with pio held too (1.84 pF),
4u left the 25 uA dip at 166 mV at ff_hot and 5.6u
the 75 uA dip at 144 mV at tt; 4.8u gives 140 mV
(ff_hot, 25 uA) and 181 mV (sf_hot, 75 uA, 180 before)
at 10 uA. Four times the width and current at the same
level: vp recovers from the ring's first precharge four
times as fast (pdcycle at sf_hot: first sample after
ready 0.199% against 0.409%; twice: 0.293%)} 560 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l44 sig_type=std_logic lab=vp}
C {lab_pin.sym} 880 480 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 510 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 480 0 1 {name=l47 sig_type=std_logic lab=vss}
T {40 uA sink, twice ML3: four times the replica's
first 10 uA, see MP1} 940 510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1220 440 0 0 {name=CP model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l48 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=vss}
T {35 um square, 1.84 pF: holds vp while it lifts nio
and now also holds pio in the gap (the held current
pushes back into vp). With 0.94 pF vp sagged by up to
180 mV, more at 3.63 V than at 2.97 V, so io reached
the PMOS switch below the 25 uA level at ff_hot (dip
179 mV) and above the 75 uA level at 2.97 V. Not parked,
the replica diode holds it near vdd in power-down
without current} 1240 440 0 0 0.15 0.15 {}
C {iopin.sym} 1300 700 0 0 {name=p9 lab=vn}
T {vn: level to which the double cell's io is brought back after slot 2, the NMOS
memory gate's own level from a replica diode} -100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MN1 l=2u w=2.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l50 sig_type=std_logic lab=vn}
C {lab_pin.sym} 480 700 0 0 {name=l51 sig_type=std_logic lab=vn}
C {lab_pin.sym} 520 700 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 730 0 1 {name=l53 sig_type=std_logic lab=vss}
T {MN1 2.3u/2u: replica of the NMOS memory device
(8u/2u) at 10 uA, its gate level at 35 uA} 560 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 780 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 810 0 1 {name=l57 sig_type=std_logic lab=vn}
T {about 10 uA from vbp} 940 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1220 740 0 0 {name=CN model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l58 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 770 0 1 {name=l59 sig_type=std_logic lab=vss}
T {0.94 pF: holds vn while it takes io's charge} 1240 740 0 0 0.15 0.15 {}
