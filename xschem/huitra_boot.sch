v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huitra_boot: bootstrapped gate drive of one sampling switch, and the drive of its dummy.
Ports ph vr vc vl sg sd vdd vss (the first cut had ph io sg vdd vss): the drive no longer touches io.
While ph is low CB charges from vc to vdd and sg sits at vl. While ph is high the bottom plate
stands on the reference vr (below every io level, from huitra_bref), so sg = vr + (vdd - vc): the
charge that lifts the boot nodes comes from vr, never from io or the memory gate (V10), and the
kick of CK lands on vr or vc, never on io (V14). The PMOS cell's drive gets vc = vss and vl = its
reference (about its gate level minus the NMOS gate level), the NMOS cell's vc = that reference and
vl = vss: both switches see about the same Vgs, and after opening both sg fall by about the NMOS
gate level plus a threshold (V11). sd rises two gates after ph falls, once the switch is open,
from vl to vdd, and drives the cell's dummy. Every node is driven while ph is low.} -40 -560 0 0 0.22 0.22 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=ph}
C {iopin.sym} -300 220 0 1 {name=p2 lab=vr}
C {iopin.sym} -300 260 0 1 {name=p3 lab=vc}
C {iopin.sym} -300 300 0 1 {name=p4 lab=vl}
C {iopin.sym} 1300 -60 0 0 {name=p5 lab=sg}
C {iopin.sym} 580 0 0 0 {name=p6 lab=sd}
C {iopin.sym} -300 340 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 380 0 1 {name=p8 lab=vss}
N -40 0 60 0 {lab=ph}
N 60 -100 60 0 {lab=ph}
N 60 0 60 100 {lab=ph}
N 60 -100 80 -100 {lab=ph}
N 60 100 80 100 {lab=ph}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MI2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ph inverter,
small: drives
two gates and CK} 130 150 0 0 0.15 0.15 {}
N 120 -70 120 0 {lab=phb}
N 120 0 120 70 {lab=phb}
N 120 0 260 0 {lab=phb}
N 260 -100 260 0 {lab=phb}
N 260 0 260 100 {lab=phb}
N 260 -100 280 -100 {lab=phb}
N 260 100 280 100 {lab=phb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MDL1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MDL2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {delay gate,
weak: sd waits
for the switch to open} 330 150 0 0 0.15 0.15 {}
N 320 -70 320 0 {lab=sdb}
N 320 0 320 70 {lab=sdb}
N 320 0 460 0 {lab=sdb}
N 460 -100 460 0 {lab=sdb}
N 460 0 460 100 {lab=sdb}
N 460 -100 480 -100 {lab=sdb}
N 460 100 480 100 {lab=sdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MDL3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MDL4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l11 sig_type=std_logic lab=vl}
C {lab_pin.sym} 520 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {dummy drive:
low at vl, like sg,
so both cells'
dummies swing alike} 530 150 0 0 0.15 0.15 {}
N 520 -70 520 0 {lab=sd}
N 520 0 520 70 {lab=sd}
N 520 0 580 0 {lab=sd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 20 0 0 {name=MB2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -10 0 1 {name=l13 sig_type=std_logic lab=vr}
C {lab_pin.sym} 630 20 0 0 {name=l14 sig_type=std_logic lab=ph}
C {lab_pin.sym} 670 20 0 1 {name=l15 sig_type=std_logic lab=vss}
T {bottom plate
onto vr while on,
not onto io} 560 -110 0 0 0.15 0.15 {}
N 670 50 820 50 {lab=bot}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l16 sig_type=std_logic lab=sg}
C {lab_pin.sym} 820 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {charges top plate;
well on top,
the highest node} 680 -300 0 0 0.15 0.15 {}
N 820 -200 820 -170 {lab=top}
N 820 -170 820 -100 {lab=top}
N 820 -170 880 -170 {lab=top}
N 880 -170 880 -280 {lab=top}
N 880 -280 970 -280 {lab=top}
N 970 -280 1120 -280 {lab=top}
N 1120 -280 1180 -280 {lab=top}
N 970 -280 970 -160 {lab=top}
N 1120 -280 1120 -160 {lab=top}
C {sg13g2_pr/cap_cmim.sym} 820 -70 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {boot cap 340 fF:
about 20x the sg load,
keeps Vgs near vdd} 840 -60 0 0 0.15 0.15 {}
N 820 -40 820 20 {lab=bot}
N 820 20 820 50 {lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MB1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l18 sig_type=std_logic lab=phb}
C {lab_pin.sym} 820 110 0 1 {name=l19 sig_type=std_logic lab=vc}
C {lab_pin.sym} 820 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {resets bottom
plate to vc
while off} 700 130 0 0 0.15 0.15 {}
N 820 20 900 20 {lab=bot}
N 900 20 900 120 {lab=bot}
N 900 120 970 120 {lab=bot}
N 970 120 970 90 {lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 60 0 0 {name=MG3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 60 0 0 {name=l21 sig_type=std_logic lab=ph}
C {lab_pin.sym} 970 60 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds MT2 on while
ph is high; lets go
of gx as ph falls,
before CK kicks it} 880 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -130 0 0 {name=MG1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -130 0 0 {name=l23 sig_type=std_logic lab=sg}
T {holds MT2 off
while off; weak} 860 -240 0 0 0.15 0.15 {}
N 970 -160 970 -130 {lab=top}
N 970 -100 970 -40 {lab=gx}
N 970 -40 970 30 {lab=gx}
N 970 -40 1050 -40 {lab=gx}
N 1050 -40 1050 -130 {lab=gx}
N 1050 -130 1080 -130 {lab=gx}
C {sg13g2_pr/cap_cmim.sym} 1050 -210 0 0 {name=CK model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -240 0 0 {name=l24 sig_type=std_logic lab=phb}
T {kick: turns MT2
off before sg falls;
13 fF, 3x the gx load} 1070 -250 0 0 0.15 0.15 {}
N 1050 -180 1050 -130 {lab=gx}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -130 0 0 {name=MT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top plate
onto sg while on} 1140 -150 0 0 0.15 0.15 {}
N 1120 -160 1120 -130 {lab=top}
C {sg13g2_pr/cap_cpara.sym} 1180 -250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 -220 0 1 {name=l25 sig_type=std_logic lab=vss}
T {top plate wire} 1200 -260 0 0 0.15 0.15 {}
N 1120 -100 1120 -60 {lab=sg}
N 1120 -60 1120 -10 {lab=sg}
N 1120 -60 1220 -60 {lab=sg}
N 1220 -60 1300 -60 {lab=sg}
C {sg13g2_pr/cap_cpara.sym} 1220 -30 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {switch gate wire} 1240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 20 0 0 {name=MD1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 20 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 20 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode: sg rises
above vdd; 1u, small
load on sg} 1140 30 0 0 0.15 0.15 {}
N 1120 50 1120 110 {lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 140 0 0 {name=MD2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=l29 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1120 170 0 1 {name=l30 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1120 140 0 1 {name=l31 sig_type=std_logic lab=vss}
T {pulls sg to vl
while off} 1140 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 0 0 1 {name=l32 sig_type=std_logic lab=phb}
C {lab_pin.sym} 460 0 0 1 {name=l33 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 880 -280 0 0 {name=l34 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 20 0 1 {name=l35 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1050 -40 0 1 {name=l36 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1120 50 0 1 {name=l37 sig_type=std_logic lab=mid}
