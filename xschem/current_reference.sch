v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=TRIM1}
C {opin.sym} -400 -320 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {Vsg device, trip-device length, stronger inversion for amplifier headroom} 40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {sets the core current, about 9 uA at Vsg} 340 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=136e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vx}
T {narrow so vo sits high and the start-up stays off} 640 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=vx}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vo}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=VSS}
T {biases MP1 at the core current} 940 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vg}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=vo}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=VSS}
T {long input, weak inversion for low Vsg} 1240 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MA1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=da}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vx}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vt}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vt}
T {long input, weak inversion for low Vsg} 1540 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MA2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=vo}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=vg}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vt}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vt}
T {load mirror} 1840 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=da}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=da}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l26 lab=VSS}
T {load mirror} 2140 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 lab=vo}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=da}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l30 lab=VSS}
T {tail, wide for a small saturation voltage} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MA5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=vt}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=vtb}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=VDD}
T {tail bias diode, half of MA5} 340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPT l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l35 lab=vtb}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=vtb}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l38 lab=VDD}
T {PTAT copy, keeps the amplifier biased while the core starts} 640 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l39 lab=vtb}
C {lab_pin.sym} 580 400 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 620 430 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l42 lab=VSS}
T {dominant pole, about 3 pF in inversion, puts the crossover near 4 MHz below the vx pole} 940 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MC1 l=16u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l44 lab=vo}
C {lab_pin.sym} 920 430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l124 lab=VSS}
T {cascode bias current, a quarter of the core} 1240 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN5 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=vc}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=vo}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {cascode bias diode, denser than MPS by the wanted Vds} 1540 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPB l=2u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l49 lab=vc}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=vc}
C {lab_pin.sym} 1520 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l52 lab=VDD}
T {summing diode, moderate inversion so the cascode fits at the fast corner} 1840 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPS l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l53 lab=ps}
C {lab_pin.sym} 1780 400 0 0 {name=l54 lab=vsum}
C {lab_pin.sym} 1820 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l56 lab=VDD}
T {input cascode, wide for a small saturation voltage} 2140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPSC l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l57 lab=vsum}
C {lab_pin.sym} 2080 400 0 0 {name=l58 lab=vc}
C {lab_pin.sym} 2120 370 0 1 {name=l59 lab=ps}
C {lab_pin.sym} 2120 400 0 1 {name=l60 lab=ps}
T {core copy into the sum} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=vsum}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=vo}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VSS}
T {one PTAT unit} 340 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MT0 l=2u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l65 lab=t0}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=vn}
C {lab_pin.sym} 320 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l68 lab=VSS}
T {trim switch, minimum length} 640 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l69 lab=vsum}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=TRIM0}
C {lab_pin.sym} 620 830 0 1 {name=l71 lab=t0}
C {lab_pin.sym} 620 800 0 1 {name=l72 lab=VSS}
T {two PTAT units} 940 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MT1 l=2u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l73 lab=t1}
C {lab_pin.sym} 880 800 0 0 {name=l74 lab=vn}
C {lab_pin.sym} 920 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l76 lab=VSS}
T {trim switch, minimum length} 1240 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=vsum}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=TRIM1}
C {lab_pin.sym} 1220 830 0 1 {name=l79 lab=t1}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
T {output mirror, same as MPS} 1540 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPO l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l81 lab=po}
C {lab_pin.sym} 1480 800 0 0 {name=l82 lab=vsum}
C {lab_pin.sym} 1520 770 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1520 800 0 1 {name=l84 lab=VDD}
T {output cascode for compliance} 1840 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPOC l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l85 lab=IREF}
C {lab_pin.sym} 1780 800 0 0 {name=l86 lab=vc}
C {lab_pin.sym} 1820 770 0 1 {name=l87 lab=po}
C {lab_pin.sym} 1820 800 0 1 {name=l88 lab=po}
T {beta multiplier unit device} 2140 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l89 lab=vn}
C {lab_pin.sym} 2080 800 0 0 {name=l90 lab=vn}
C {lab_pin.sym} 2120 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l92 lab=VSS}
T {four units, sets the PTAT drop on RB} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MB2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=vp}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=vn}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vr}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=VSS}
T {PTAT resistor, about 3 uA a branch} 340 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l97 lab=vr}
C {lab_pin.sym} 300 1230 0 1 {name=l98 lab=VSS}
T {narrow so vp sits low and the start-up stays off} 640 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l99 lab=vp}
C {lab_pin.sym} 580 1200 0 0 {name=l100 lab=vp}
C {lab_pin.sym} 620 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l102 lab=VDD}
T {mirror of MB3} 940 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MB4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l103 lab=vn}
C {lab_pin.sym} 880 1200 0 0 {name=l104 lab=vp}
C {lab_pin.sym} 920 1170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 920 1200 0 1 {name=l106 lab=VDD}
T {weak pull-up of the start-up sense node, long so it draws under 1 uA} 1240 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSU1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 lab=su1}
C {lab_pin.sym} 1180 1200 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l110 lab=VDD}
T {senses vn, twice MB1 so su1 falls once the PTAT loop runs} 1540 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MSU2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l111 lab=su1}
C {lab_pin.sym} 1480 1200 0 0 {name=l112 lab=vn}
C {lab_pin.sym} 1520 1230 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l114 lab=VSS}
T {weak pull-up of the core sense node, as MSU1} 1840 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MSU3 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l115 lab=su2}
C {lab_pin.sym} 1780 1200 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1820 1170 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1820 1200 0 1 {name=l118 lab=VDD}
T {senses vo, as MN1 so su2 falls once the core runs} 2140 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MSU4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l119 lab=su2}
C {lab_pin.sym} 2080 1200 0 0 {name=l120 lab=vo}
C {lab_pin.sym} 2120 1230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l122 lab=VSS}
T {start-up injector, pulls vp down while vn is low, one threshold so it works at 1.08 V, -20 C} 2440 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSU5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l127 lab=vp}
C {lab_pin.sym} 2380 1200 0 0 {name=l128 lab=su1}
C {lab_pin.sym} 2420 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l130 lab=VSS}
T {core injector, pulls vg down while vo is low so the amplifier drives vo up} 2740 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=MSU6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l131 lab=vg}
C {lab_pin.sym} 2680 1200 0 0 {name=l132 lab=su2}
C {lab_pin.sym} 2720 1230 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2720 1200 0 1 {name=l134 lab=VSS}
