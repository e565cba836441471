v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Huitra double cell: in -> input switch -> NMOS cell (nio) -> isolation switch -> PMOS cell (pio) -> output switch -> out} -1040 -560 0 0 0.35 0.35 {}
T {Switch phases and pd33 reach the gates by label. pd33 high parks every node that floats with all phases low:
memory gates at their off rail, cascode sources at the same rail, cascode gates at the other one (the cascode
then holds its io at that rail too). Boot drives: every node is held by its own devices while ph is low.} -1040 -520 0 0 0.2 0.2 {}
C {iopin.sym} -1040 -400 0 1 {name=p3 lab=pa}
C {iopin.sym} -1040 -380 0 1 {name=p4 lab=pab}
C {iopin.sym} -1040 -360 0 1 {name=p5 lab=pae}
C {iopin.sym} -1040 -340 0 1 {name=p6 lab=pb}
C {iopin.sym} -1040 -320 0 1 {name=p7 lab=pbb}
C {iopin.sym} -1040 -300 0 1 {name=p8 lab=pbe}
C {iopin.sym} -1040 -280 0 1 {name=p10 lab=vbp}
C {iopin.sym} -1040 -260 0 1 {name=p11 lab=vbn}
C {iopin.sym} -1040 -420 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1040 -250 0 1 {name=p9 lab=pd33}
C {iopin.sym} -1040 0 0 1 {name=p1 lab=in}
C {iopin.sym} 440 0 0 0 {name=p2 lab=out}
C {iopin.sym} -1040 600 0 1 {name=p13 lab=vss}

N -1040 -250 -940 -250 {lab=pd33}
N -940 -300 -940 -250 {lab=pd33}
N -940 -250 -940 -200 {lab=pd33}
N -940 -300 -920 -300 {lab=pd33}
N -940 -200 -920 -200 {lab=pd33}
N -880 -270 -880 -250 {lab=pd33b}
N -880 -250 -880 -230 {lab=pd33b}
N -880 -250 -820 -250 {lab=pd33b}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -300 0 0 {name=MKI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -330 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -300 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -200 0 0 {name=MKI2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -170 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -250 2 0 {name=l5 sig_type=std_logic lab=pd33b}
T {MKI1, MKI2: pd33 inverter for the PMOS parks;
minimum W, L for the full supply on the gate} -800 -300 0 0 0.15 0.15 {}

N -1040 0 -960 0 {lab=in}
N -960 0 -860 0 {lab=in}
N -860 0 -790 0 {lab=in}
N -960 0 -960 30 {lab=in}
N -860 0 -860 150 {lab=in}
N -790 0 -790 40 {lab=in}
C {sg13g2_pr/cap_cpara.sym} -960 60 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N -960 90 -960 600 {lab=vss}
T {C5 input wire} -1030 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -880 180 0 0 {name=MCS l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -900 180 0 0 {name=l6 sig_type=std_logic lab=pab}
C {lab_pin.sym} -860 180 2 0 {name=l7 sig_type=std_logic lab=vss}
T {MCS clamp switch:
as the input switch} -1030 150 0 0 0.15 0.15 {}
N -860 210 -820 210 {lab=clamp}
N -820 210 -820 230 {lab=clamp}
N -860 210 -860 260 {lab=clamp}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 260 0 0 {name=MCR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 260 2 0 {name=l8 sig_type=std_logic lab=vss}
N -820 290 -820 600 {lab=vss}
T {MCR clamp: replica of the
NMOS memory device} -800 240 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -760 -20 3 1 {name=MIN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -760 -40 3 0 {name=l9 sig_type=std_logic lab=pa}
C {lab_pin.sym} -760 0 1 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 60 3 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -760 80 1 0 {name=l11 sig_type=std_logic lab=pab}
C {lab_pin.sym} -760 40 3 0 {name=l12 sig_type=std_logic lab=vdd}
T {MIN, MIP input switch:
transmission gate for 1.0 to 2.7 V} -800 -110 0 0 0.15 0.15 {}

N -730 0 -730 40 {lab=nio}
N -730 0 -640 0 {lab=nio}
N -640 0 -600 0 {lab=nio}
N -600 0 -560 0 {lab=nio}
N -560 0 -310 0 {lab=nio}
N -640 0 -640 30 {lab=nio}
N -600 -220 -600 0 {lab=nio}
N -560 -220 -600 -220 {lab=nio}
N -560 0 -560 290 {lab=nio}
C {sg13g2_pr/cap_cpara.sym} -640 60 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
N -640 90 -640 600 {lab=vss}
T {C1 io wire} -710 110 0 0 0.15 0.15 {}

C {huitra_boot.sym} -440 -200 0 0 {name=xbn}
C {lab_pin.sym} -560 -240 0 0 {name=l13 sig_type=std_logic lab=pae}
C {lab_pin.sym} -560 -180 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -160 0 0 {name=l15 sig_type=std_logic lab=vss}
T {xbn: boot drive of the NMOS cell's switch} -540 -290 0 0 0.15 0.15 {}
N -560 -200 -580 -200 {lab=nsg}
N -580 -200 -580 100 {lab=nsg}
N -580 100 -580 310 {lab=nsg}
N -580 310 -560 310 {lab=nsg}
N -580 100 -620 100 {lab=nsg}
N -620 100 -620 120 {lab=nsg}
C {sg13g2_pr/cap_cpara.sym} -620 150 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -620 180 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C3 switch gate wire} -610 200 0 0 0.15 0.15 {}

C {huitra_ncell.sym} -440 360 0 0 {name=xn}
C {lab_pin.sym} -560 390 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -560 410 0 0 {name=l18 sig_type=std_logic lab=vdd}
N -560 430 -560 600 {lab=vss}
T {xn: NMOS cell, samples in} -520 460 0 0 0.15 0.15 {}

N -680 490 -680 330 {lab=ngate}
N -680 330 -560 330 {lab=ngate}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 520 0 0 {name=MKNG l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 520 0 0 {name=l19 sig_type=std_logic lab=pd33}
C {lab_pin.sym} -680 520 2 0 {name=l20 sig_type=std_logic lab=vss}
N -680 550 -680 600 {lab=vss}
N -760 490 -760 350 {lab=nxs}
N -760 350 -560 350 {lab=nxs}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 520 0 0 {name=MKNX l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -800 520 0 0 {name=l21 sig_type=std_logic lab=pd33}
C {lab_pin.sym} -760 520 2 0 {name=l22 sig_type=std_logic lab=vss}
N -760 550 -760 600 {lab=vss}
N -840 490 -840 370 {lab=ncg}
N -840 370 -560 370 {lab=ncg}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 520 2 1 {name=MKNC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 520 0 0 {name=l23 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} -840 520 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 550 2 0 {name=l25 sig_type=std_logic lab=vdd}
T {MKNG: memory gate to vss
MKNX: cascode source to vss
MKNC: cascode gate to vdd
(nio follows to vss)
minimum W: little leakage
and load; L for full Vgs} -1030 400 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -280 -20 3 1 {name=MTN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -40 3 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} -280 0 1 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 60 3 0 {name=MTP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 80 1 0 {name=l28 sig_type=std_logic lab=pbb}
C {lab_pin.sym} -280 40 3 0 {name=l29 sig_type=std_logic lab=vdd}
T {MTN, MTP isolation switch:
PMOS carries it near 2.2 V} -330 -110 0 0 0.15 0.15 {}
N -310 0 -310 40 {lab=nio}

N -250 0 -250 40 {lab=pio}
N -250 0 0 0 {lab=pio}
N 0 0 40 0 {lab=pio}
N 40 0 80 0 {lab=pio}
N 80 0 290 0 {lab=pio}
N 0 -220 0 0 {lab=pio}
N 40 -220 0 -220 {lab=pio}
N 40 0 40 290 {lab=pio}
N 80 0 80 30 {lab=pio}
C {sg13g2_pr/cap_cpara.sym} 80 60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 90 2 0 {name=l30 sig_type=std_logic lab=vss}
T {C2 io wire} 90 40 0 0 0.15 0.15 {}

C {huitra_boot.sym} 160 -200 0 0 {name=xbp}
C {lab_pin.sym} 40 -240 0 0 {name=l31 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 40 -180 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -160 0 0 {name=l33 sig_type=std_logic lab=vss}
T {xbp: boot drive of the PMOS cell's switch, same as xbn} 60 -290 0 0 0.15 0.15 {}
N 40 -200 20 -200 {lab=psg}
N 20 -200 20 100 {lab=psg}
N 20 100 20 310 {lab=psg}
N 20 310 40 310 {lab=psg}
N 20 100 -20 100 {lab=psg}
N -20 100 -20 120 {lab=psg}
C {sg13g2_pr/cap_cpara.sym} -20 150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C4 switch gate wire} -10 200 0 0 0.15 0.15 {}

C {huitra_pcell.sym} 160 360 0 0 {name=xp}
C {lab_pin.sym} 40 390 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 40 410 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 40 430 40 600 {lab=vss}
T {xp: PMOS cell, drives out} 80 460 0 0 0.15 0.15 {}

N -40 490 -40 330 {lab=pgate}
N -40 330 40 330 {lab=pgate}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 520 2 1 {name=MKPG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 520 0 0 {name=l37 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} -40 520 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 550 2 0 {name=l39 sig_type=std_logic lab=vdd}
N -120 490 -120 350 {lab=pxs}
N -120 350 40 350 {lab=pxs}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 520 2 1 {name=MKPX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 520 0 0 {name=l40 sig_type=std_logic lab=pd33b}
C {lab_pin.sym} -120 520 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 550 2 0 {name=l42 sig_type=std_logic lab=vdd}
N -200 490 -200 370 {lab=pcg}
N -200 370 40 370 {lab=pcg}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 520 0 0 {name=MKPC l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -240 520 0 0 {name=l43 sig_type=std_logic lab=pd33}
C {lab_pin.sym} -200 520 2 0 {name=l44 sig_type=std_logic lab=vss}
N -200 550 -200 600 {lab=vss}
T {MKPG: memory gate to vdd
MKPX: cascode source to vdd
MKPC: cascode gate to vss
(pio follows to vdd)
minimum W: little leakage
and load; L for full Vgs} -330 560 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 320 -20 3 1 {name=MON l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -40 3 0 {name=l45 sig_type=std_logic lab=pa}
C {lab_pin.sym} 320 0 1 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 60 3 0 {name=MOP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 80 1 0 {name=l47 sig_type=std_logic lab=pab}
C {lab_pin.sym} 320 40 3 0 {name=l48 sig_type=std_logic lab=vdd}
T {MON, MOP output switch:
transmission gate} 280 -110 0 0 0.15 0.15 {}
N 290 0 290 40 {lab=pio}
N 350 0 350 40 {lab=out}
N 350 0 440 0 {lab=out}

N -1040 600 -960 600 {lab=vss}
N -960 600 -820 600 {lab=vss}
N -820 600 -760 600 {lab=vss}
N -760 600 -680 600 {lab=vss}
N -680 600 -640 600 {lab=vss}
N -640 600 -560 600 {lab=vss}
N -560 600 -200 600 {lab=vss}
N -200 600 40 600 {lab=vss}
C {lab_wire.sym} -680 0 0 0 {name=l50 sig_type=std_logic lab=nio}
C {lab_wire.sym} -120 0 0 0 {name=l51 sig_type=std_logic lab=pio}
C {lab_wire.sym} -580 200 0 0 {name=l52 sig_type=std_logic lab=nsg}
C {lab_wire.sym} 20 200 0 0 {name=l53 sig_type=std_logic lab=psg}
C {lab_wire.sym} -840 210 0 0 {name=l54 sig_type=std_logic lab=clamp}
C {lab_wire.sym} -620 330 0 0 {name=l55 sig_type=std_logic lab=ngate}
C {lab_wire.sym} -600 350 0 0 {name=l56 sig_type=std_logic lab=nxs}
C {lab_wire.sym} -580 370 0 0 {name=l57 sig_type=std_logic lab=ncg}
C {lab_wire.sym} 0 330 0 0 {name=l58 sig_type=std_logic lab=pgate}
C {lab_wire.sym} -20 350 0 0 {name=l59 sig_type=std_logic lab=pxs}
C {lab_wire.sym} 20 370 0 0 {name=l60 sig_type=std_logic lab=pcg}
