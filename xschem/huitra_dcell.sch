v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huitra_dcell: in -> input switch -> NMOS cell (nio) -> isolation switch -> PMOS cell (pio) -> output switch -> out} -1700 -1000 0 0 0.35 0.35 {}
T {Switch phases and pd33, pd33b reach the gates by label; block supplies and bodies by label.} -1700 -950 0 0 0.2 0.2 {}

C {iopin.sym} -1700 -800 0 1 {name=p12 lab=vdd}
N -1700 -800 -780 -800 {lab=vdd}
N -780 -800 900 -800 {lab=vdd}
C {iopin.sym} -1700 -740 0 1 {name=p3 lab=pa}
C {iopin.sym} -1700 -720 0 1 {name=p4 lab=pab}
C {iopin.sym} -1700 -700 0 1 {name=p5 lab=pae}
C {iopin.sym} -1700 -680 0 1 {name=p6 lab=pb}
C {iopin.sym} -1700 -660 0 1 {name=p7 lab=pbb}
C {iopin.sym} -1700 -640 0 1 {name=p8 lab=pbe}

C {iopin.sym} -1600 -560 0 1 {name=p9 lab=pd33}
C {iopin.sym} -1600 -540 0 1 {name=p10 lab=vbp}
C {iopin.sym} -1600 -520 0 1 {name=p11 lab=vbn}
N -1600 -560 -1320 -560 {lab=pd33}
N -1600 -540 -1320 -540 {lab=vbp}
N -1600 -520 -1320 -520 {lab=vbn}
C {huitra_bref.sym} -1200 -500 0 0 {name=xref}
C {lab_pin.sym} -1320 -460 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 -440 0 0 {name=l115 sig_type=std_logic lab=vss}
T {xref: references of both switch drives} -1320 -660 0 0 0.15 0.15 {}
N -1320 -500 -1400 -500 {lab=vr}
N -1400 -500 -1400 -350 {lab=vr}
N -1400 -350 -1100 -350 {lab=vr}
N -1100 -350 -920 -350 {lab=vr}
N -920 -350 -700 -350 {lab=vr}
C {lab_wire.sym} -1100 -350 0 0 {name=l112 sig_type=std_logic lab=vr}
N -1320 -480 -1380 -480 {lab=vl}
N -1380 -480 -1380 -330 {lab=vl}
N -1380 -330 -1100 -330 {lab=vl}
N -1100 -330 -900 -330 {lab=vl}
N -900 -330 -700 -330 {lab=vl}
C {lab_wire.sym} -1100 -330 0 0 {name=l113 sig_type=std_logic lab=vl}
N -920 -350 -920 -460 {lab=vr}
N -920 -460 140 -460 {lab=vr}
N 140 -460 140 -350 {lab=vr}
N 140 -350 280 -350 {lab=vr}
N -900 -330 -900 -440 {lab=vl}
N -900 -440 120 -440 {lab=vl}
N 120 -440 120 -310 {lab=vl}
N 120 -310 280 -310 {lab=vl}

C {sg13g2_pr/sg13_hv_pmos.sym} -800 -660 0 0 {name=MKI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -660 0 1 {name=lMKI1b sig_type=std_logic lab=vdd}
N -780 -690 -780 -800 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -560 0 0 {name=MKI2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -560 0 1 {name=lMKI2b sig_type=std_logic lab=vss}
N -780 -530 -780 -510 {lab=vss}
C {lab_pin.sym} -780 -510 0 0 {name=lMKI2s sig_type=std_logic lab=vss}
N -780 -630 -780 -610 {lab=pd33b}
N -780 -610 -780 -590 {lab=pd33b}
N -780 -610 -700 -610 {lab=pd33b}
C {lab_pin.sym} -700 -610 0 1 {name=lMKI1d sig_type=std_logic lab=pd33b}
N -820 -660 -840 -660 {lab=pd33}
N -840 -660 -840 -610 {lab=pd33}
N -840 -610 -840 -560 {lab=pd33}
N -840 -560 -820 -560 {lab=pd33}
N -840 -610 -880 -610 {lab=pd33}
C {lab_pin.sym} -880 -610 0 0 {name=lMKI1g sig_type=std_logic lab=pd33}
T {MKI1, MKI2: pd33 inverter
for the PMOS parks;
W 0.5u, 0.3u: minimum, for
little leakage and load;
L 0.5u, 0.6u: the full
supply on the gate} -640 -700 0 0 0.15 0.15 {}

C {iopin.sym} -1700 0 0 1 {name=p1 lab=in}
N -1700 0 -1600 0 {lab=in}
N -1600 0 -1480 0 {lab=in}
N -1480 0 -1330 0 {lab=in}
C {sg13g2_pr/cap_cpara.sym} -1600 60 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N -1600 0 -1600 30 {lab=in}
N -1600 90 -1600 720 {lab=vss}
T {C5: input wire} -1690 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1500 90 0 0 {name=MCS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 90 0 0 {name=l46 sig_type=std_logic lab=pab}
C {lab_pin.sym} -1480 90 0 1 {name=l48 sig_type=std_logic lab=vss}
N -1480 0 -1480 60 {lab=in}
N -1480 120 -1480 150 {lab=clamp}
N -1480 150 -1480 180 {lab=clamp}
N -1480 150 -1510 150 {lab=clamp}
N -1510 150 -1540 150 {lab=clamp}
N -1540 150 -1540 210 {lab=clamp}
N -1540 210 -1520 210 {lab=clamp}
C {lab_wire.sym} -1510 150 0 0 {name=l47 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 210 0 0 {name=MCR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 210 0 1 {name=l52 sig_type=std_logic lab=vss}
N -1480 240 -1480 720 {lab=vss}
T {MCS: clamp switch,
2u/0.6u as the input switch
MCR: clamp, replica of the
NMOS memory device (8u/2u)} -1470 270 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -20 3 1 {name=MIN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1300 -40 1 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_pin.sym} -1300 0 3 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 200 3 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1300 220 3 0 {name=l26 sig_type=std_logic lab=pab}
C {lab_pin.sym} -1300 180 1 0 {name=l28 sig_type=std_logic lab=vdd}
N -1330 0 -1330 180 {lab=in}
N -1270 0 -1270 180 {lab=nio}
T {MIN, MIP: input switch, transmission gate
for 1.0 to 2.7 V; W 2u and 4u: conductance
for the series switch budget at ss_cold, PMOS
twice as wide; L 0.6u, 0.5u: the full supply
on the gate} -1420 -150 0 0 0.15 0.15 {}

N -1270 0 -1220 0 {lab=nio}
N -1220 0 -1000 0 {lab=nio}
N -1000 0 -740 0 {lab=nio}
N -740 0 -390 0 {lab=nio}
C {lab_wire.sym} -1000 0 0 0 {name=l1 sig_type=std_logic lab=nio}
C {sg13g2_pr/cap_cpara.sym} -1220 60 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
N -1220 0 -1220 30 {lab=nio}
N -1220 90 -1220 720 {lab=vss}
T {C1: io wire} -1210 100 0 0 0.15 0.15 {}

C {huitra_boot.sym} -580 -300 0 0 {name=xbn}
C {lab_pin.sym} -700 -370 0 0 {name=l11 sig_type=std_logic lab=pae}
C {lab_pin.sym} -700 -310 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -250 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -230 0 0 {name=l15 sig_type=std_logic lab=vss}
T {xbn: NMOS cell switch drive: resets to vl,
falls to vss (vr from xref, vc = vl, vl = vss)} -470 -330 0 0 0.15 0.15 {}
N -700 -290 -800 -290 {lab=nsg}
N -800 -290 -800 -200 {lab=nsg}
N -800 -200 -800 240 {lab=nsg}
N -800 240 -700 240 {lab=nsg}
N -800 -200 -840 -200 {lab=nsg}
N -840 -200 -880 -200 {lab=nsg}
C {lab_wire.sym} -840 -200 0 0 {name=l2 sig_type=std_logic lab=nsg}
C {sg13g2_pr/cap_cpara.sym} -880 -170 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -880 -140 0 0 {name=l58 sig_type=std_logic lab=vss}
T {C3: switch
gate wire} -950 -180 0 0 0.15 0.15 {}
N -700 -270 -780 -270 {lab=nsd}
N -780 -270 -780 120 {lab=nsd}
N -780 120 -780 260 {lab=nsd}
N -780 260 -700 260 {lab=nsd}
C {lab_wire.sym} -780 120 1 0 {name=l101 sig_type=std_logic lab=nsd}

N -740 0 -740 220 {lab=nio}
N -740 220 -700 220 {lab=nio}
C {huitra_ncell.sym} -580 300 0 0 {name=xn}
C {lab_pin.sym} -700 340 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -700 360 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 380 0 0 {name=l5 sig_type=std_logic lab=vss}
T {xn: NMOS cell, samples in} -640 420 0 0 0.15 0.15 {}

N -700 280 -1000 280 {lab=ngate}
N -1000 280 -1100 280 {lab=ngate}
N -1100 280 -1100 450 {lab=ngate}
C {lab_wire.sym} -1000 280 0 0 {name=l201 sig_type=std_logic lab=ngate}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 480 0 0 {name=MKNG l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 480 0 0 {name=lMKNGg sig_type=std_logic lab=pd33}
C {lab_pin.sym} -1100 480 0 1 {name=lMKNGb sig_type=std_logic lab=vss}
N -1100 510 -1100 720 {lab=vss}
T {MKNG: NMOS memory gate
to vss; W 0.3u: minimum,
little leakage and load;
L 0.6u: the full supply
on the gate} -1090 530 0 0 0.15 0.15 {}
N -700 300 -860 300 {lab=nxs}
N -860 300 -920 300 {lab=nxs}
N -920 300 -920 450 {lab=nxs}
C {lab_wire.sym} -860 300 0 0 {name=l202 sig_type=std_logic lab=nxs}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 480 0 0 {name=MKNX l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -960 480 0 0 {name=lMKNXg sig_type=std_logic lab=pd33}
C {lab_pin.sym} -920 480 0 1 {name=lMKNXb sig_type=std_logic lab=vss}
N -920 510 -920 720 {lab=vss}
T {MKNX: NMOS cascode
source to vss; W 0.3u:
minimum, little leakage
and load; L 0.6u: the
full supply on the gate} -910 530 0 0 0.15 0.15 {}
N -700 320 -760 320 {lab=ncg}
N -760 320 -760 400 {lab=ncg}
N -760 400 -760 450 {lab=ncg}
C {lab_wire.sym} -760 400 1 0 {name=l203 sig_type=std_logic lab=ncg}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 480 2 1 {name=MKNC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -800 480 0 0 {name=lMKNCg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} -760 480 0 1 {name=lMKNCb sig_type=std_logic lab=vdd}
N -760 510 -760 540 {lab=vdd}
C {lab_pin.sym} -760 540 0 1 {name=lMKNCs sig_type=std_logic lab=vdd}
T {MKNC: NMOS cascode
gate to vdd; W 0.5u:
minimum, little leakage
and load; L 0.5u: the
full supply on the gate} -750 560 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -360 -20 3 1 {name=MTN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -40 1 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} -360 0 3 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 200 3 0 {name=MTP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 220 3 0 {name=l34 sig_type=std_logic lab=pbb}
C {lab_pin.sym} -360 180 1 0 {name=l36 sig_type=std_logic lab=vdd}
N -390 0 -390 180 {lab=nio}
N -330 0 -330 180 {lab=pio}
T {MTN: isolation switch;
MTP: isolation switch, carries it near 2.2 V;
W 2u and 4u, L 0.6u and 0.5u as the
input switch} -450 -150 0 0 0.15 0.15 {}

N -330 0 -260 0 {lab=pio}
N -260 0 0 0 {lab=pio}
N 0 0 240 0 {lab=pio}
N 240 0 670 0 {lab=pio}
C {lab_wire.sym} 0 0 0 0 {name=l6 sig_type=std_logic lab=pio}
C {sg13g2_pr/cap_cpara.sym} -260 60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N -260 0 -260 30 {lab=pio}
N -260 90 -260 720 {lab=vss}
T {C2: io wire} -250 100 0 0 0.15 0.15 {}

C {huitra_boot.sym} 400 -300 0 0 {name=xbp}
C {lab_pin.sym} 280 -370 0 0 {name=l16 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 280 -330 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {xbp: PMOS cell switch drive, the same block:
resets to vss, falls to vl (vr from xref, vc = vss)} 510 -330 0 0 0.15 0.15 {}
N 280 -290 180 -290 {lab=psg}
N 180 -290 180 -200 {lab=psg}
N 180 -200 180 240 {lab=psg}
N 180 240 280 240 {lab=psg}
N 180 -200 140 -200 {lab=psg}
N 140 -200 100 -200 {lab=psg}
C {lab_wire.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=psg}
C {sg13g2_pr/cap_cpara.sym} 100 -170 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 -140 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C4: switch
gate wire} 30 -180 0 0 0.15 0.15 {}
N 280 -270 200 -270 {lab=psd}
N 200 -270 200 120 {lab=psd}
N 200 120 200 260 {lab=psd}
N 200 260 280 260 {lab=psd}
C {lab_wire.sym} 200 120 1 0 {name=l102 sig_type=std_logic lab=psd}

N 240 0 240 220 {lab=pio}
N 240 220 280 220 {lab=pio}
C {huitra_pcell.sym} 400 300 0 0 {name=xp}
C {lab_pin.sym} 280 340 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 360 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 380 0 0 {name=l10 sig_type=std_logic lab=vss}
T {xp: PMOS cell, drives out} 340 420 0 0 0.15 0.15 {}

N 280 280 -40 280 {lab=pgate}
N -40 280 -140 280 {lab=pgate}
N -140 280 -140 450 {lab=pgate}
C {lab_wire.sym} -40 280 0 0 {name=l204 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 480 2 1 {name=MKPG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 480 0 0 {name=lMKPGg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} -140 480 0 1 {name=lMKPGb sig_type=std_logic lab=vdd}
N -140 510 -140 540 {lab=vdd}
C {lab_pin.sym} -140 540 0 1 {name=lMKPGs sig_type=std_logic lab=vdd}
T {MKPG: PMOS memory gate
to vdd; W 0.5u: minimum,
little leakage and load;
L 0.5u: the full supply
on the gate} -130 560 0 0 0.15 0.15 {}
N 280 300 120 300 {lab=pxs}
N 120 300 40 300 {lab=pxs}
N 40 300 40 450 {lab=pxs}
C {lab_wire.sym} 120 300 0 0 {name=l205 sig_type=std_logic lab=pxs}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 480 2 1 {name=MKPX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=lMKPXg sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 40 480 0 1 {name=lMKPXb sig_type=std_logic lab=vdd}
N 40 510 40 540 {lab=vdd}
C {lab_pin.sym} 40 540 0 1 {name=lMKPXs sig_type=std_logic lab=vdd}
T {MKPX: PMOS cascode
source to vdd; W 0.5u:
minimum, little leakage
and load; L 0.5u: the
full supply on the gate} 50 560 0 0 0.15 0.15 {}
N 280 320 220 320 {lab=pcg}
N 220 320 220 400 {lab=pcg}
N 220 400 220 450 {lab=pcg}
C {lab_wire.sym} 220 400 1 0 {name=l206 sig_type=std_logic lab=pcg}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MKPC l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=lMKPCg sig_type=std_logic lab=pd33}
C {lab_pin.sym} 220 480 0 1 {name=lMKPCb sig_type=std_logic lab=vss}
N 220 510 220 720 {lab=vss}
T {MKPC: PMOS cascode
gate to vss; W 0.3u:
minimum, little leakage
and load; L 0.6u: the
full supply on the gate} 230 530 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -20 3 1 {name=MON l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -40 1 0 {name=l38 sig_type=std_logic lab=pa}
C {lab_pin.sym} 700 0 3 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 3 0 {name=MOP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 220 3 0 {name=l42 sig_type=std_logic lab=pab}
C {lab_pin.sym} 700 180 1 0 {name=l44 sig_type=std_logic lab=vdd}
N 670 0 670 180 {lab=pio}
N 730 0 730 180 {lab=out}
N 730 0 880 0 {lab=out}
C {iopin.sym} 880 0 0 0 {name=p2 lab=out}
T {MON, MOP: output switch,
transmission gate; W 2u and 4u,
L 0.6u and 0.5u as the input switch} 620 -150 0 0 0.15 0.15 {}

C {iopin.sym} -1700 720 0 1 {name=p13 lab=vss}
N -1700 720 -1600 720 {lab=vss}
N -1600 720 -1480 720 {lab=vss}
N -1480 720 -1220 720 {lab=vss}
N -1220 720 -1100 720 {lab=vss}
N -1100 720 -920 720 {lab=vss}
N -920 720 -260 720 {lab=vss}
N -260 720 220 720 {lab=vss}
N 220 720 900 720 {lab=vss}
T {Parking in power-down: pd33 high holds every node that floats with all phases low.
Memory gates go to their off rail, cascode sources to the same rail, cascode gates to the other one
(the cascode then holds its io at that rail too). Minimum widths for little leakage and load,
lengths for the full supply on the gate.} -1700 760 0 0 0.2 0.2 {}
C {lab_pin.sym} -1320 -420 0 0 {name=l301 sig_type=std_logic lab=vp}
C {lab_pin.sym} -1320 -400 0 0 {name=l302 sig_type=std_logic lab=vn}
T {Hand-over levels of nio: from the fall of pa until just after pbe rises, MPC1 and MPC2 hold nio
at vp (a replica of the PMOS memory level), so the PMOS cell's switch closes onto io near its own level;
in the gap after slot 2, MDC1 to MDC3 bring nio back to vn (a replica of the NMOS level) before the
NMOS cell samples again. qb is low while pa is high (MQN), rises when psd falls (MQP), parked high by MQK.
Phase nets reach the gates by label.} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -380 0 0 {name=MPC1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l303 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1180 -380 0 0 {name=l304 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 -350 0 1 {name=l305 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1220 -380 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {MPC1 16u/0.5u: precharge from vp while pa is low;
wide for a 1.1 V step of nio within the gap} 1260 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -260 0 0 {name=MPC2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l307 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1180 -260 0 0 {name=l308 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -230 0 1 {name=l309 sig_type=std_logic lab=nio}
C {lab_pin.sym} 1220 -260 0 1 {name=l310 sig_type=std_logic lab=vdd}
T {MPC2 16u/0.5u: in series, ends the precharge
when qb rises, just after pbe} 1260 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -120 0 0 {name=MQN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l311 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 -120 0 0 {name=l312 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 -90 0 1 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l314 sig_type=std_logic lab=vss}
T {MQN: pulls qb low while pa is high;
minimum size, it drives only two gates} 1260 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MQP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l316 sig_type=std_logic lab=psd}
C {lab_pin.sym} 1220 30 0 1 {name=l317 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 0 0 1 {name=l318 sig_type=std_logic lab=vdd}
T {MQP: raises qb when psd falls} 1260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=MQK l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 120 0 0 {name=l320 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} 1220 150 0 1 {name=l321 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 120 0 1 {name=l322 sig_type=std_logic lab=vdd}
T {MQK: parks qb high in power-down
(the operating point fails with qb floating)} 1260 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -380 0 0 {name=MDC1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l323 sig_type=std_logic lab=nio}
C {lab_pin.sym} 1680 -380 0 0 {name=l324 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1720 -350 0 1 {name=l325 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 1720 -380 0 1 {name=l326 sig_type=std_logic lab=vss}
T {MDC1 4u/0.6u: open while pb is high} 1760 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -260 0 0 {name=MDC2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -290 0 1 {name=l327 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 1680 -260 0 0 {name=l328 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 -230 0 1 {name=l329 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1720 -260 0 1 {name=l330 sig_type=std_logic lab=vss}
T {MDC2 4u/0.6u: on once qb rises} 1760 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -140 0 0 {name=MDC3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l331 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1680 -140 0 0 {name=l332 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1720 -110 0 1 {name=l333 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1720 -140 0 1 {name=l334 sig_type=std_logic lab=vss}
T {MDC3 4u/0.6u: open once pa rises;
the stack brings nio to vn in the gap after slot 2} 1760 -160 0 0 0.15 0.15 {}
T {Hold of pio in the gap before slot 2: with the output switch open, the PMOS cell's held current ran pio up
(to 2.74 V with 75 uA at tt, near vdd at ff_hot), took its cascode out of saturation and left pxs and pcg
off their levels, so slot 2 started from a state that depended on the previous sample (25 uA after 75 uA
read -1.51% at tt, +9.9% at sf_hot). MPP1 and MPP2 hold pio at vp in the same window as MPC1 and MPC2.} 2200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -380 0 0 {name=MPP1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -410 0 1 {name=l401 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2280 -380 0 0 {name=l402 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2320 -350 0 1 {name=l403 sig_type=std_logic lab=ppm}
C {lab_pin.sym} 2320 -380 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {MPP1 16u/0.5u: as MPC1; takes up to 75 uA
of held current from pio within the gap (4u, on the
0.6u-switch cell, left -0.97% at tt for 25 uA after
75 uA; doc/failures.md, attempt 1)} 2360 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -260 0 0 {name=MPP2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=l405 sig_type=std_logic lab=ppm}
C {lab_pin.sym} 2280 -260 0 0 {name=l406 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2320 -230 0 1 {name=l407 sig_type=std_logic lab=pio}
C {lab_pin.sym} 2320 -260 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {MPP2 16u/0.5u: in series, released by qb with
MPC2 (held only to the rise of pb it lost most of
the gain; doc/failures.md, attempt 2)} 2360 -280 0 0 0.15 0.15 {}
