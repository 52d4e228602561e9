v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current_dac.sch -- cascoded binary-weighted bias DAC} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=CODE0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=CODE1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=CODE3}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=CODE4}
C {opin.sym} -400 -360 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 -320 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode, one of four, so one unit is IREF/4} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {input diode, one of four, so one unit is IREF/4} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {input diode, one of four, so one unit is IREF/4} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MIN3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=IREF}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {input diode, one of four, so one unit is IREF/4} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MIVP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=CODE0}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=CODEB0}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {code inverter, static level, minimum size} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MIVN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=CODE0}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=CODEB0}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {code inverter, static level, minimum size} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIVP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=CODE1}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=CODEB1}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {code inverter, static level, minimum size} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MIVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=CODE1}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=CODEB1}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {code inverter, static level, minimum size} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIVP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=CODE2}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=CODEB2}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {code inverter, static level, minimum size} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=CODE2}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=CODEB2}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {code inverter, static level, minimum size} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MIVP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=CODE3}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=CODEB3}
C {lab_pin.sym} 820 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
T {code inverter, static level, minimum size} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MIVN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=CODE3}
C {lab_pin.sym} 1220 270 0 1 {name=l46 lab=CODEB3}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {code inverter, static level, minimum size} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MIVP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=CODE4}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=CODEB4}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDD}
T {code inverter, static level, minimum size} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MIVN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=CODE4}
C {lab_pin.sym} 2020 270 0 1 {name=l54 lab=CODEB4}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VSS}
T {code inverter, static level, minimum size} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=IREF}
C {lab_pin.sym} 2420 270 0 1 {name=l58 lab=NB1}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VSS}
T {about one unit, feeds the VCP diode} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNB1C l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l61 lab=IREF}
C {lab_pin.sym} 2820 270 0 1 {name=l62 lab=VCP}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=NB1}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VSS}
T {wide cascode from IREF, keeps the bias currents from following VDD} 2740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPVC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=VCP}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=VCP}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDD}
T {weak diode, W set for equal margins of pMOS unit and cascode at code 31, slow} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPB4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 420 630 0 1 {name=l70 lab=VCN2}
C {lab_pin.sym} 420 570 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VDD}
T {copy of the VCP diode, about one unit for the VCN2 stack} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNX2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=VCN2}
C {lab_pin.sym} 820 570 0 1 {name=l74 lab=VCN2}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=NX}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VSS}
T {cascode replica, VCN2 sits one cascode Vgs above the input's Vgs} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNX1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=NX}
C {lab_pin.sym} 1220 570 0 1 {name=l78 lab=NX}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VSS}
T {input diode replica} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l81 lab=IREF}
C {lab_pin.sym} 1620 570 0 1 {name=l82 lab=NB2}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=VSS}
T {one unit copied from the input} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNB2C l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l85 lab=VCN2}
C {lab_pin.sym} 2020 570 0 1 {name=l86 lab=PG}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=NB2}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=VSS}
T {cascode at VCN2, gives this copy the input diode's Vds, L=2u so PG moving with VDD barely reaches it} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MPIN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 2420 630 0 1 {name=l90 lab=PIS}
C {lab_pin.sym} 2420 570 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=VDD}
T {pMOS input, one pMOS unit} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPINC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l93 lab=VCP}
C {lab_pin.sym} 2820 630 0 1 {name=l94 lab=PG}
C {lab_pin.sym} 2820 570 0 1 {name=l95 lab=PIS}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=VDD}
T {input cascode, diode taken at its drain so the input sees the DAC units' Vsd} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPR l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=PRS}
C {lab_pin.sym} 20 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD}
T {one pMOS unit, feeds the nMOS DAC input} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPRC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l101 lab=VCP}
C {lab_pin.sym} 420 930 0 1 {name=l102 lab=NG}
C {lab_pin.sym} 420 870 0 1 {name=l103 lab=PRS}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=VDD}
T {cascode as in the pMOS DAC} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l105 lab=NG}
C {lab_pin.sym} 820 870 0 1 {name=l106 lab=NRS}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VSS}
T {nMOS DAC input, one 2u/4u unit} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNRC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l109 lab=VCN}
C {lab_pin.sym} 1220 870 0 1 {name=l110 lab=NG}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=NRS}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VSS}
T {input cascode, diode taken at its drain so the input sees the DAC units' Vds} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPB3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l113 lab=VCP}
C {lab_pin.sym} 1620 930 0 1 {name=l114 lab=VCN}
C {lab_pin.sym} 1620 870 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=VDD}
T {copy of the VCP diode, feeds the VCN diode} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNVC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l117 lab=VCN}
C {lab_pin.sym} 2020 870 0 1 {name=l118 lab=VCN}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VSS}
T {weak diode, L set for equal margins of nMOS unit and cascode at code 31, slow} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNUU l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l121 lab=NG}
C {lab_pin.sym} 2420 870 0 1 {name=l122 lab=NSU}
C {lab_pin.sym} 2420 930 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=VSS}
T {1 unit of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} 2340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNCU l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l125 lab=VCN}
C {lab_pin.sym} 2820 870 0 1 {name=l126 lab=VBP}
C {lab_pin.sym} 2820 930 0 1 {name=l127 lab=NSU}
C {lab_pin.sym} 2820 900 0 1 {name=l128 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 2740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNU0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l129 lab=NGS0}
C {lab_pin.sym} 20 1170 0 1 {name=l130 lab=NS0}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=VSS}
T {1 unit of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNC0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l133 lab=VCN}
C {lab_pin.sym} 420 1170 0 1 {name=l134 lab=VBP}
C {lab_pin.sym} 420 1230 0 1 {name=l135 lab=NS0}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNU1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l137 lab=NGS1}
C {lab_pin.sym} 820 1170 0 1 {name=l138 lab=NS1}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=VSS}
T {2 units of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNC1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l141 lab=VCN}
C {lab_pin.sym} 1220 1170 0 1 {name=l142 lab=VBP}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 lab=NS1}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNU2 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l145 lab=NGS2}
C {lab_pin.sym} 1620 1170 0 1 {name=l146 lab=NS2}
C {lab_pin.sym} 1620 1230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 lab=VSS}
T {4 units of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l149 lab=VCN}
C {lab_pin.sym} 2020 1170 0 1 {name=l150 lab=VBP}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 lab=NS2}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNU3 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 lab=NGS3}
C {lab_pin.sym} 2420 1170 0 1 {name=l154 lab=NS3}
C {lab_pin.sym} 2420 1230 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 lab=VSS}
T {8 units of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNC3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l157 lab=VCN}
C {lab_pin.sym} 2820 1170 0 1 {name=l158 lab=VBP}
C {lab_pin.sym} 2820 1230 0 1 {name=l159 lab=NS3}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 2740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNU4 l=4u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=NGS4}
C {lab_pin.sym} 20 1470 0 1 {name=l162 lab=NS4}
C {lab_pin.sym} 20 1530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=VSS}
T {16 units of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNC4 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l165 lab=VCN}
C {lab_pin.sym} 420 1470 0 1 {name=l166 lab=VBP}
C {lab_pin.sym} 420 1530 0 1 {name=l167 lab=NS4}
C {lab_pin.sym} 420 1500 0 1 {name=l168 lab=VSS}
T {cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNTN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l169 lab=CODE0}
C {lab_pin.sym} 820 1470 0 1 {name=l170 lab=NGS0}
C {lab_pin.sym} 820 1530 0 1 {name=l171 lab=NG}
C {lab_pin.sym} 820 1500 0 1 {name=l172 lab=VSS}
T {gate switch, L=1u against leakage out of NG when hot} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MNTP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l173 lab=CODEB0}
C {lab_pin.sym} 1220 1530 0 1 {name=l174 lab=NGS0}
C {lab_pin.sym} 1220 1470 0 1 {name=l175 lab=NG}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 lab=VDD}
T {gate switch, L=1u against leakage out of NG when hot} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MNOF0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l177 lab=CODEB0}
C {lab_pin.sym} 1620 1470 0 1 {name=l178 lab=NGS0}
C {lab_pin.sym} 1620 1530 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 lab=VSS}
T {holds the units off, L=1u against leakage out of NG} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MNPU0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l181 lab=CODE0}
C {lab_pin.sym} 2020 1530 0 1 {name=l182 lab=NS0}
C {lab_pin.sym} 2020 1470 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l184 lab=VDD}
T {parks NS at VDD so an off branch leaks nothing from VBP} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MNTN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1500 0 0 {name=l185 lab=CODE1}
C {lab_pin.sym} 2420 1470 0 1 {name=l186 lab=NGS1}
C {lab_pin.sym} 2420 1530 0 1 {name=l187 lab=NG}
C {lab_pin.sym} 2420 1500 0 1 {name=l188 lab=VSS}
T {gate switch, L=1u against leakage out of NG when hot} 2340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MNTP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1500 0 0 {name=l189 lab=CODEB1}
C {lab_pin.sym} 2820 1530 0 1 {name=l190 lab=NGS1}
C {lab_pin.sym} 2820 1470 0 1 {name=l191 lab=NG}
C {lab_pin.sym} 2820 1500 0 1 {name=l192 lab=VDD}
T {gate switch, L=1u against leakage out of NG when hot} 2740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNOF1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l193 lab=CODEB1}
C {lab_pin.sym} 20 1770 0 1 {name=l194 lab=NGS1}
C {lab_pin.sym} 20 1830 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=VSS}
T {holds the units off, L=1u against leakage out of NG} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MNPU1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l197 lab=CODE1}
C {lab_pin.sym} 420 1830 0 1 {name=l198 lab=NS1}
C {lab_pin.sym} 420 1770 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 420 1800 0 1 {name=l200 lab=VDD}
T {parks NS at VDD so an off branch leaks nothing from VBP} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNTN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l201 lab=CODE2}
C {lab_pin.sym} 820 1770 0 1 {name=l202 lab=NGS2}
C {lab_pin.sym} 820 1830 0 1 {name=l203 lab=NG}
C {lab_pin.sym} 820 1800 0 1 {name=l204 lab=VSS}
T {gate switch, L=1u against leakage out of NG when hot} 740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MNTP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l205 lab=CODEB2}
C {lab_pin.sym} 1220 1830 0 1 {name=l206 lab=NGS2}
C {lab_pin.sym} 1220 1770 0 1 {name=l207 lab=NG}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 lab=VDD}
T {gate switch, L=1u against leakage out of NG when hot} 1140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNOF2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l209 lab=CODEB2}
C {lab_pin.sym} 1620 1770 0 1 {name=l210 lab=NGS2}
C {lab_pin.sym} 1620 1830 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l212 lab=VSS}
T {holds the units off, L=1u against leakage out of NG} 1540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MNPU2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l213 lab=CODE2}
C {lab_pin.sym} 2020 1830 0 1 {name=l214 lab=NS2}
C {lab_pin.sym} 2020 1770 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 2020 1800 0 1 {name=l216 lab=VDD}
T {parks NS at VDD so an off branch leaks nothing from VBP} 1940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MNTN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1800 0 0 {name=l217 lab=CODE3}
C {lab_pin.sym} 2420 1770 0 1 {name=l218 lab=NGS3}
C {lab_pin.sym} 2420 1830 0 1 {name=l219 lab=NG}
C {lab_pin.sym} 2420 1800 0 1 {name=l220 lab=VSS}
T {gate switch, L=1u against leakage out of NG when hot} 2340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MNTP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1800 0 0 {name=l221 lab=CODEB3}
C {lab_pin.sym} 2820 1830 0 1 {name=l222 lab=NGS3}
C {lab_pin.sym} 2820 1770 0 1 {name=l223 lab=NG}
C {lab_pin.sym} 2820 1800 0 1 {name=l224 lab=VDD}
T {gate switch, L=1u against leakage out of NG when hot} 2740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNOF3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l225 lab=CODEB3}
C {lab_pin.sym} 20 2070 0 1 {name=l226 lab=NGS3}
C {lab_pin.sym} 20 2130 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l228 lab=VSS}
T {holds the units off, L=1u against leakage out of NG} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MNPU3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l229 lab=CODE3}
C {lab_pin.sym} 420 2130 0 1 {name=l230 lab=NS3}
C {lab_pin.sym} 420 2070 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 420 2100 0 1 {name=l232 lab=VDD}
T {parks NS at VDD so an off branch leaks nothing from VBP} 340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MNTN4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l233 lab=CODE4}
C {lab_pin.sym} 820 2070 0 1 {name=l234 lab=NGS4}
C {lab_pin.sym} 820 2130 0 1 {name=l235 lab=NG}
C {lab_pin.sym} 820 2100 0 1 {name=l236 lab=VSS}
T {gate switch, L=1u against leakage out of NG when hot} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MNTP4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l237 lab=CODEB4}
C {lab_pin.sym} 1220 2130 0 1 {name=l238 lab=NGS4}
C {lab_pin.sym} 1220 2070 0 1 {name=l239 lab=NG}
C {lab_pin.sym} 1220 2100 0 1 {name=l240 lab=VDD}
T {gate switch, L=1u against leakage out of NG when hot} 1140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MNOF4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l241 lab=CODEB4}
C {lab_pin.sym} 1620 2070 0 1 {name=l242 lab=NGS4}
C {lab_pin.sym} 1620 2130 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l244 lab=VSS}
T {holds the units off, L=1u against leakage out of NG} 1540 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MNPU4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l245 lab=CODE4}
C {lab_pin.sym} 2020 2130 0 1 {name=l246 lab=NS4}
C {lab_pin.sym} 2020 2070 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2020 2100 0 1 {name=l248 lab=VDD}
T {parks NS at VDD so an off branch leaks nothing from VBP} 1940 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=MPUU l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2100 0 0 {name=l249 lab=PG}
C {lab_pin.sym} 2420 2130 0 1 {name=l250 lab=PSU}
C {lab_pin.sym} 2420 2070 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2420 2100 0 1 {name=l252 lab=VDD}
T {1 pMOS unit of 4u/2u} 2340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MPCU l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2100 0 0 {name=l253 lab=VCP}
C {lab_pin.sym} 2820 2130 0 1 {name=l254 lab=VBN}
C {lab_pin.sym} 2820 2070 0 1 {name=l255 lab=PSU}
C {lab_pin.sym} 2820 2100 0 1 {name=l256 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 2740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPU0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l257 lab=PUG0}
C {lab_pin.sym} 20 2430 0 1 {name=l258 lab=PS0}
C {lab_pin.sym} 20 2370 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l260 lab=VDD}
T {1 pMOS unit of 4u/2u} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPC0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l261 lab=VCP}
C {lab_pin.sym} 420 2430 0 1 {name=l262 lab=VBN}
C {lab_pin.sym} 420 2370 0 1 {name=l263 lab=PS0}
C {lab_pin.sym} 420 2400 0 1 {name=l264 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPU1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l265 lab=PUG1}
C {lab_pin.sym} 820 2430 0 1 {name=l266 lab=PS1}
C {lab_pin.sym} 820 2370 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 820 2400 0 1 {name=l268 lab=VDD}
T {2 pMOS units of 4u/2u} 740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPC1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l269 lab=VCP}
C {lab_pin.sym} 1220 2430 0 1 {name=l270 lab=VBN}
C {lab_pin.sym} 1220 2370 0 1 {name=l271 lab=PS1}
C {lab_pin.sym} 1220 2400 0 1 {name=l272 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPU2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l273 lab=PUG2}
C {lab_pin.sym} 1620 2430 0 1 {name=l274 lab=PS2}
C {lab_pin.sym} 1620 2370 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 1620 2400 0 1 {name=l276 lab=VDD}
T {4 pMOS units of 4u/2u} 1540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPC2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l277 lab=VCP}
C {lab_pin.sym} 2020 2430 0 1 {name=l278 lab=VBN}
C {lab_pin.sym} 2020 2370 0 1 {name=l279 lab=PS2}
C {lab_pin.sym} 2020 2400 0 1 {name=l280 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 1940 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MPU3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2400 0 0 {name=l281 lab=PUG3}
C {lab_pin.sym} 2420 2430 0 1 {name=l282 lab=PS3}
C {lab_pin.sym} 2420 2370 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 2420 2400 0 1 {name=l284 lab=VDD}
T {8 pMOS units of 4u/2u} 2340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=MPC3 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2400 0 0 {name=l285 lab=VCP}
C {lab_pin.sym} 2820 2430 0 1 {name=l286 lab=VBN}
C {lab_pin.sym} 2820 2370 0 1 {name=l287 lab=PS3}
C {lab_pin.sym} 2820 2400 0 1 {name=l288 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 2740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPU4 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l289 lab=PUG4}
C {lab_pin.sym} 20 2730 0 1 {name=l290 lab=PS4}
C {lab_pin.sym} 20 2670 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 20 2700 0 1 {name=l292 lab=VDD}
T {16 pMOS units of 4u/2u} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MPC4 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l293 lab=VCP}
C {lab_pin.sym} 420 2730 0 1 {name=l294 lab=VBN}
C {lab_pin.sym} 420 2670 0 1 {name=l295 lab=PS4}
C {lab_pin.sym} 420 2700 0 1 {name=l296 lab=VDD}
T {cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom} 340 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MPTN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l297 lab=CODE0}
C {lab_pin.sym} 820 2670 0 1 {name=l298 lab=PUG0}
C {lab_pin.sym} 820 2730 0 1 {name=l299 lab=PG}
C {lab_pin.sym} 820 2700 0 1 {name=l300 lab=VSS}
T {gate switch, L=1u against leakage when hot} 740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MPTP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l301 lab=CODEB0}
C {lab_pin.sym} 1220 2730 0 1 {name=l302 lab=PUG0}
C {lab_pin.sym} 1220 2670 0 1 {name=l303 lab=PG}
C {lab_pin.sym} 1220 2700 0 1 {name=l304 lab=VDD}
T {gate switch, L=1u against leakage when hot} 1140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=MPOF0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2700 0 0 {name=l305 lab=CODE0}
C {lab_pin.sym} 1620 2730 0 1 {name=l306 lab=PUG0}
C {lab_pin.sym} 1620 2670 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1620 2700 0 1 {name=l308 lab=VDD}
T {holds the units off, L=1u} 1540 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MPPD0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2700 0 0 {name=l309 lab=CODEB0}
C {lab_pin.sym} 2020 2670 0 1 {name=l310 lab=PS0}
C {lab_pin.sym} 2020 2730 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2020 2700 0 1 {name=l312 lab=VSS}
T {parks PS at VSS so an off branch leaks nothing into VBN} 1940 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=MPTN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2700 0 0 {name=l313 lab=CODE1}
C {lab_pin.sym} 2420 2670 0 1 {name=l314 lab=PUG1}
C {lab_pin.sym} 2420 2730 0 1 {name=l315 lab=PG}
C {lab_pin.sym} 2420 2700 0 1 {name=l316 lab=VSS}
T {gate switch, L=1u against leakage when hot} 2340 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=MPTP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2700 0 0 {name=l317 lab=CODEB1}
C {lab_pin.sym} 2820 2730 0 1 {name=l318 lab=PUG1}
C {lab_pin.sym} 2820 2670 0 1 {name=l319 lab=PG}
C {lab_pin.sym} 2820 2700 0 1 {name=l320 lab=VDD}
T {gate switch, L=1u against leakage when hot} 2740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPOF1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l321 lab=CODE1}
C {lab_pin.sym} 20 3030 0 1 {name=l322 lab=PUG1}
C {lab_pin.sym} 20 2970 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 20 3000 0 1 {name=l324 lab=VDD}
T {holds the units off, L=1u} -60 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MPPD1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l325 lab=CODEB1}
C {lab_pin.sym} 420 2970 0 1 {name=l326 lab=PS1}
C {lab_pin.sym} 420 3030 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 420 3000 0 1 {name=l328 lab=VSS}
T {parks PS at VSS so an off branch leaks nothing into VBN} 340 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MPTN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l329 lab=CODE2}
C {lab_pin.sym} 820 2970 0 1 {name=l330 lab=PUG2}
C {lab_pin.sym} 820 3030 0 1 {name=l331 lab=PG}
C {lab_pin.sym} 820 3000 0 1 {name=l332 lab=VSS}
T {gate switch, L=1u against leakage when hot} 740 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPTP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l333 lab=CODEB2}
C {lab_pin.sym} 1220 3030 0 1 {name=l334 lab=PUG2}
C {lab_pin.sym} 1220 2970 0 1 {name=l335 lab=PG}
C {lab_pin.sym} 1220 3000 0 1 {name=l336 lab=VDD}
T {gate switch, L=1u against leakage when hot} 1140 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MPOF2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3000 0 0 {name=l337 lab=CODE2}
C {lab_pin.sym} 1620 3030 0 1 {name=l338 lab=PUG2}
C {lab_pin.sym} 1620 2970 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 1620 3000 0 1 {name=l340 lab=VDD}
T {holds the units off, L=1u} 1540 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MPPD2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3000 0 0 {name=l341 lab=CODEB2}
C {lab_pin.sym} 2020 2970 0 1 {name=l342 lab=PS2}
C {lab_pin.sym} 2020 3030 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 2020 3000 0 1 {name=l344 lab=VSS}
T {parks PS at VSS so an off branch leaks nothing into VBN} 1940 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=MPTN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 3000 0 0 {name=l345 lab=CODE3}
C {lab_pin.sym} 2420 2970 0 1 {name=l346 lab=PUG3}
C {lab_pin.sym} 2420 3030 0 1 {name=l347 lab=PG}
C {lab_pin.sym} 2420 3000 0 1 {name=l348 lab=VSS}
T {gate switch, L=1u against leakage when hot} 2340 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPTP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3000 0 0 {name=l349 lab=CODEB3}
C {lab_pin.sym} 2820 3030 0 1 {name=l350 lab=PUG3}
C {lab_pin.sym} 2820 2970 0 1 {name=l351 lab=PG}
C {lab_pin.sym} 2820 3000 0 1 {name=l352 lab=VDD}
T {gate switch, L=1u against leakage when hot} 2740 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPOF3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l353 lab=CODE3}
C {lab_pin.sym} 20 3330 0 1 {name=l354 lab=PUG3}
C {lab_pin.sym} 20 3270 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 20 3300 0 1 {name=l356 lab=VDD}
T {holds the units off, L=1u} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MPPD3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3300 0 0 {name=l357 lab=CODEB3}
C {lab_pin.sym} 420 3270 0 1 {name=l358 lab=PS3}
C {lab_pin.sym} 420 3330 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 420 3300 0 1 {name=l360 lab=VSS}
T {parks PS at VSS so an off branch leaks nothing into VBN} 340 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MPTN4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3300 0 0 {name=l361 lab=CODE4}
C {lab_pin.sym} 820 3270 0 1 {name=l362 lab=PUG4}
C {lab_pin.sym} 820 3330 0 1 {name=l363 lab=PG}
C {lab_pin.sym} 820 3300 0 1 {name=l364 lab=VSS}
T {gate switch, L=1u against leakage when hot} 740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=MPTP4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3300 0 0 {name=l365 lab=CODEB4}
C {lab_pin.sym} 1220 3330 0 1 {name=l366 lab=PUG4}
C {lab_pin.sym} 1220 3270 0 1 {name=l367 lab=PG}
C {lab_pin.sym} 1220 3300 0 1 {name=l368 lab=VDD}
T {gate switch, L=1u against leakage when hot} 1140 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=MPOF4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3300 0 0 {name=l369 lab=CODE4}
C {lab_pin.sym} 1620 3330 0 1 {name=l370 lab=PUG4}
C {lab_pin.sym} 1620 3270 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 1620 3300 0 1 {name=l372 lab=VDD}
T {holds the units off, L=1u} 1540 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MPPD4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3300 0 0 {name=l373 lab=CODEB4}
C {lab_pin.sym} 2020 3270 0 1 {name=l374 lab=PS4}
C {lab_pin.sym} 2020 3330 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 2020 3300 0 1 {name=l376 lab=VSS}
T {parks PS at VSS so an off branch leaks nothing into VBN} 1940 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3300 0 0 {name=MMN l=1.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 3300 0 0 {name=l377 lab=VBN}
C {lab_pin.sym} 2420 3270 0 1 {name=l378 lab=VBN}
C {lab_pin.sym} 2420 3330 0 1 {name=l379 lab=MNS}
C {lab_pin.sym} 2420 3300 0 1 {name=l380 lab=VSS}
T {master sink, replica of the local sink leg} 2340 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MMNS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 3300 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 2820 3270 0 1 {name=l382 lab=MNS}
C {lab_pin.sym} 2820 3330 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 2820 3300 0 1 {name=l384 lab=VSS}
T {replica of the leg's rail-end switch, always on} 2740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MMP l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l385 lab=VBP}
C {lab_pin.sym} 20 3630 0 1 {name=l386 lab=VBP}
C {lab_pin.sym} 20 3570 0 1 {name=l387 lab=MPS}
C {lab_pin.sym} 20 3600 0 1 {name=l388 lab=VDD}
T {master source, replica of the local source leg} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MMPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3600 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 420 3630 0 1 {name=l390 lab=MPS}
C {lab_pin.sym} 420 3570 0 1 {name=l391 lab=VDD}
C {lab_pin.sym} 420 3600 0 1 {name=l392 lab=VDD}
T {replica of the leg's rail-end switch, always on} 340 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MDN l=4u w=640u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3600 0 0 {name=l393 lab=VBN}
C {lab_pin.sym} 820 3570 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 820 3630 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 820 3600 0 1 {name=l396 lab=VSS}
T {VBN decoupling, 2560 um2: one leg moves another 0.22 % at code 3, 10 tau is 4.3 us at code 0} 740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MDP l=4u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3600 0 0 {name=l397 lab=VBP}
C {lab_pin.sym} 1220 3630 0 1 {name=l398 lab=VDD}
C {lab_pin.sym} 1220 3570 0 1 {name=l399 lab=VDD}
C {lab_pin.sym} 1220 3600 0 1 {name=l400 lab=VDD}
T {VBP decoupling, 3200 um2, larger because the source leg has twice the gate: 0.24 % at code 3} 1140 3650 0 0 0.2 0.2 {}
