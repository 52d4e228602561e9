v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current_reference.sch -- Vsg/rppd reference with trimmed PTAT sum} -200 -640 0 0 0.4 0.4 {}
T {core start-up} -80 -480 0 0 0.3 0.3 {}
T {Vsg/rppd core and amplifier} 340 -480 0 0 0.3 0.3 {}
T {PTAT start-up} -80 620 0 0 0.3 0.3 {}
T {beta-multiplier PTAT loop} 340 620 0 0 0.3 0.3 {}
T {trimmed sum and output} 860 620 0 0 0.3 0.3 {}
C {ipin.sym} 1260 1300 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} 1720 1300 0 1 {name=p2 lab=TRIM1}
C {opin.sym} 2240 1020 0 0 {name=p3 lab=IREF}
C {iopin.sym} -120 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 400 0 1 {name=p5 lab=VSS}
T {weak pull-up of the core sense
node, as MSU1} 14 -282 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MSU3 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses vo, as MN1 so su2 falls
once the core runs} 14 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MSU4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core injector, pulls vg down while
vo is low so the amplifier drives
vo up} 214 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=MSU6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -320 0 -350 {}
N 0 200 0 230 {}
N 200 200 200 230 {}
N 0 -350 0 -400 {}
N 0 -290 0 100 {}
N 0 100 0 170 {}
N 0 230 0 400 {}
N 200 230 200 400 {}
N 0 100 140 100 {}
N 140 100 140 200 {}
N 140 200 160 200 {}
C {lab_wire.sym} 60 100 0 0 {name=l1 lab=su2}
N -40 -320 -60 -320 {}
C {lab_pin.sym} -60 -320 0 0 {name=l2 lab=VSS}
N -40 200 -60 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l3 lab=vo}
T {Vsg device, trip-device length,
stronger inversion for amplifier
headroom} 386 -282 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 1 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {biases MP1 at the core current} 386 125 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 1 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dominant pole, about 3 pF in
inversion, puts the crossover near
4 MHz below the vx pole} 614 358 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=MC1 l=16u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, wide for a small saturation
voltage} 926 -282 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -320 0 1 {name=MA5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail bias diode, half of MA5} 1074 -282 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -320 0 0 {name=MPT l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PTAT copy, keeps the amplifier
biased while the core starts} 1180 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -210 0 1 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long input, weak inversion for low
Vsg} 814 -22 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -60 0 0 {name=MA2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long input, weak inversion for low
Vsg} 1146 -22 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -60 0 1 {name=MA1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load mirror} 860 332 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 1 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 1174 358 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 320 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the core current, about 9
uA at Vsg} 1380 -345 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 -320 0 0 {name=R1 w=0.5e-6 l=136e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {narrow so vo sits high and the
start-up stays off} 1414 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 200 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -320 400 -350 {}
N 400 200 400 230 {}
N 940 -320 940 -350 {}
N 800 -60 800 -90 {}
N 1160 -60 1160 -90 {}
N 800 320 800 350 {}
N 1160 320 1160 350 {}
N 1400 200 1400 230 {}
N 1060 -320 1060 -350 {}
N 1060 -210 1060 -180 {}
N 400 -350 400 -400 {}
N 400 -290 400 -250 {}
N 400 -250 400 -60 {}
N 400 -60 400 40 {}
N 400 40 400 170 {}
N 440 -320 460 -320 {}
N 460 -320 460 -250 {}
N 460 -250 400 -250 {}
N 400 230 400 400 {}
N 400 40 200 40 {}
N 200 40 200 170 {}
C {lab_wire.sym} 400 -150 3 0 {name=l4 lab=vg}
N 600 290 600 320 {}
N 600 320 600 350 {}
N 600 350 600 400 {}
N 560 200 560 320 {}
N 940 -350 940 -400 {}
N 1060 -350 1060 -400 {}
N 980 -320 1000 -320 {}
N 1000 -320 1020 -320 {}
N 1000 -320 1000 -260 {}
N 1000 -260 1060 -260 {}
N 1060 -290 1060 -260 {}
N 1060 -260 1060 -240 {}
C {lab_wire.sym} 1030 -260 0 0 {name=l5 lab=vtb}
N 1060 -180 1060 -165 {}
N 1060 -165 1100 -165 {}
C {lab_pin.sym} 1100 -165 0 1 {name=l6 lab=VSS}
N 1100 -210 1140 -210 {}
C {lab_pin.sym} 1140 -210 0 1 {name=l7 lab=vn}
N 940 -290 940 -130 {}
N 800 -130 940 -130 {}
N 940 -130 1160 -130 {}
N 800 -130 800 -90 {}
N 1160 -130 1160 -90 {}
C {lab_wire.sym} 1040 -130 0 0 {name=l8 lab=vt}
N 400 -60 760 -60 {}
N 800 -30 800 200 {}
N 800 200 800 290 {}
N 1160 -30 1160 250 {}
N 1160 250 1160 290 {}
N 840 320 1100 320 {}
N 1100 320 1120 320 {}
N 1160 250 1100 250 {}
N 1100 250 1100 320 {}
C {lab_wire.sym} 1160 80 3 0 {name=l9 lab=da}
N 800 350 800 400 {}
N 1160 350 1160 400 {}
N 440 200 560 200 {}
N 560 200 800 200 {}
N 800 200 1360 200 {}
C {lab_wire.sym} 940 200 0 0 {name=l10 lab=vo}
N 1400 -350 1400 -400 {}
N 1400 -290 1400 -60 {}
N 1400 -60 1400 170 {}
N 1200 -60 1400 -60 {}
C {lab_wire.sym} 1400 60 3 0 {name=l11 lab=vx}
N 1400 230 1400 400 {}
N -120 -400 0 -400 {}
N 0 -400 400 -400 {}
N 400 -400 940 -400 {}
N 940 -400 1060 -400 {}
N 1060 -400 1400 -400 {}
N 1400 -400 1460 -400 {}
N -120 400 0 400 {}
N 0 400 200 400 {}
N 200 400 400 400 {}
N 400 400 600 400 {}
N 600 400 800 400 {}
N 800 400 1160 400 {}
N 1160 400 1400 400 {}
N 1400 400 1460 400 {}
T {weak pull-up of the start-up sense
node, long so it draws under 1 uA} 14 818 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 780 0 0 {name=MSU1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses vn, twice MB1 so su1 falls
once the PTAT loop runs} 14 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1300 0 0 {name=MSU2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector, pulls vp down
while vn is low, one threshold so
it works at 1.08 V, -20 C} 214 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1300 0 0 {name=MSU5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 1270 200 1200 {}
N 200 1200 420 1200 {}
N 0 780 0 750 {}
N 0 1300 0 1330 {}
N 200 1300 200 1330 {}
N 0 750 0 700 {}
N 0 810 0 1160 {}
N 0 1160 0 1270 {}
N 0 1330 0 1500 {}
N 200 1330 200 1500 {}
N 0 1160 140 1160 {}
N 140 1160 140 1300 {}
N 140 1300 160 1300 {}
C {lab_wire.sym} 60 1160 0 0 {name=l12 lab=su1}
N -40 780 -60 780 {}
C {lab_pin.sym} -60 780 0 0 {name=l13 lab=VSS}
N -40 1300 -60 1300 {}
C {lab_pin.sym} -60 1300 0 0 {name=l14 lab=vn}
T {narrow so vp sits low and the
start-up stays off} 406 818 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 780 0 1 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of MB3} 674 818 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MB4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units, sets the
PTAT drop on RB} 480 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 1 {name=MB2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {beta multiplier unit device} 674 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PTAT resistor, about 3
uA a branch} 406 1445 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1470 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 780 420 750 {}
N 660 780 660 750 {}
N 660 1300 660 1330 {}
N 420 1300 330 1300 {}
C {lab_pin.sym} 330 1300 0 0 {name=l15 lab=VSS}
N 420 750 420 700 {}
N 660 750 660 700 {}
N 460 780 480 780 {}
N 480 780 620 780 {}
N 480 780 480 850 {}
N 480 850 420 850 {}
N 420 810 420 850 {}
N 420 850 420 1200 {}
N 420 1200 420 1270 {}
C {lab_wire.sym} 420 990 3 0 {name=l16 lab=vp}
N 460 1300 600 1300 {}
N 600 1300 620 1300 {}
N 600 1300 600 1200 {}
N 600 1200 660 1200 {}
N 660 810 660 1200 {}
N 660 1200 660 1270 {}
C {lab_wire.sym} 660 990 3 0 {name=l17 lab=vn}
N 420 1330 420 1440 {}
C {lab_wire.sym} 420 1390 3 0 {name=l18 lab=vr}
N 660 1330 660 1500 {}
T {cascode bias diode, denser than
MPS by the wanted Vds} 906 818 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 780 0 1 {name=MPB l=2u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode bias current, a quarter of
the core} 934 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MN5 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core copy into the sum} 1134 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MN3 l=2u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim switch, minimum length} 1354 1338 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1300 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one PTAT unit} 1326 1458 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1420 0 1 {name=MT0 l=2u w=1.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim switch, minimum length} 1626 1338 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1300 0 1 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two PTAT units} 1654 1458 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1420 0 0 {name=MT1 l=2u w=2.82u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing diode, moderate inversion
so the cascode fits at the fast
corner} 1866 818 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 780 0 1 {name=MPS l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input cascode, wide for a small
saturation voltage} 1894 938 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 900 0 0 {name=MPSC l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output mirror, same as MPS} 2220 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 780 0 0 {name=MPO l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output cascode for compliance} 2154 938 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 900 0 0 {name=MPOC l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 780 920 750 {}
N 920 1300 920 1330 {}
N 1120 1300 1120 1330 {}
N 1340 1420 1340 1450 {}
N 1640 1420 1640 1450 {}
N 1880 780 1880 750 {}
N 1880 900 1880 870 {}
N 2140 780 2140 750 {}
N 2140 900 2140 870 {}
N 1340 1300 1430 1300 {}
C {lab_pin.sym} 1430 1300 0 1 {name=l19 lab=VSS}
N 1640 1300 1550 1300 {}
C {lab_pin.sym} 1550 1300 0 0 {name=l20 lab=VSS}
N 920 750 920 700 {}
N 920 810 920 900 {}
N 920 900 920 1270 {}
N 960 780 980 780 {}
N 980 780 980 900 {}
N 920 900 980 900 {}
N 980 900 1810 900 {}
N 1810 900 1840 900 {}
C {lab_wire.sym} 1060 900 0 0 {name=l21 lab=vc}
N 920 1330 920 1500 {}
N 880 1300 860 1300 {}
C {lab_pin.sym} 860 1300 0 0 {name=l22 lab=vo}
N 1880 750 1880 700 {}
N 1880 810 1880 870 {}
C {lab_wire.sym} 1880 845 0 1 {name=l23 lab=ps}
N 1880 930 1880 980 {}
N 1880 980 1880 1200 {}
N 1880 980 1980 980 {}
N 1980 980 1980 780 {}
N 1920 780 1980 780 {}
N 1980 780 2100 780 {}
N 1120 1200 1340 1200 {}
N 1340 1200 1580 1200 {}
N 1580 1200 1640 1200 {}
N 1640 1200 1880 1200 {}
C {lab_wire.sym} 1230 1200 0 0 {name=l24 lab=vsum}
N 1120 1270 1120 1200 {}
N 1120 1330 1120 1500 {}
N 1080 1300 1060 1300 {}
C {lab_pin.sym} 1060 1300 0 0 {name=l25 lab=vo}
N 1340 1270 1340 1200 {}
N 1640 1270 1640 1200 {}
N 1340 1330 1340 1390 {}
C {lab_wire.sym} 1340 1365 0 0 {name=l26 lab=t0}
N 1640 1330 1640 1390 {}
C {lab_wire.sym} 1640 1365 0 1 {name=l27 lab=t1}
N 1340 1450 1340 1500 {}
N 1640 1450 1640 1500 {}
N 1380 1420 1600 1420 {}
C {lab_wire.sym} 1490 1420 0 0 {name=l28 lab=vn}
N 1300 1300 1260 1300 {}
N 1680 1300 1720 1300 {}
N 2140 750 2140 700 {}
N 2140 810 2140 870 {}
C {lab_wire.sym} 2140 845 0 0 {name=l29 lab=po}
N 1810 900 1810 1060 {}
N 1810 1060 2040 1060 {}
N 2040 1060 2040 900 {}
N 2040 900 2100 900 {}
N 2140 930 2140 1020 {}
N 2140 1020 2240 1020 {}
N -120 700 0 700 {}
N 0 700 420 700 {}
N 420 700 660 700 {}
N 660 700 920 700 {}
N 920 700 1400 700 {}
N 1400 700 1580 700 {}
N 1580 700 1880 700 {}
N 1880 700 2140 700 {}
N 2140 700 2200 700 {}
N -120 1500 0 1500 {}
N 0 1500 200 1500 {}
N 200 1500 420 1500 {}
N 420 1500 660 1500 {}
N 660 1500 920 1500 {}
N 920 1500 1120 1500 {}
N 1120 1500 1340 1500 {}
N 1340 1500 1640 1500 {}
N 1640 1500 2200 1500 {}
C {lab_pin.sym} -120 700 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -120 1500 0 0 {name=l31 lab=VSS}
T {supply-slope diode, twice MPI so
that RV stays short} 1386 738 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 780 0 1 {name=MPV l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {takes half of (VDD - Vsg)/RV from
the sum, so IREF falls as VDD rises} 1606 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 780 0 0 {name=MPI l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets the supply slope of IREF} 1420 990 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RV w=0.5e-6 l=250e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 780 1400 750 {}
N 1400 750 1400 700 {}
N 1400 810 1400 840 {}
N 1400 840 1470 840 {}
N 1470 840 1470 780 {}
N 1440 780 1470 780 {}
N 1470 780 1540 780 {}
N 1400 840 1400 970 {}
C {lab_wire.sym} 1400 940 3 0 {name=l41 lab=vs}
N 1400 1030 1400 1060 {}
C {lab_pin.sym} 1400 1060 0 0 {name=l40 lab=VSS}
N 1580 780 1580 750 {}
N 1580 750 1580 700 {}
N 1580 810 1580 1200 {}
