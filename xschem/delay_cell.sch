v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell.sch -- thyristor delay cell with static triggering} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=D}
C {opin.sym} -400 -460 0 0 {name=p2 lab=Q}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=SINK}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=SOURCE}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=DB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {input inverter, minimum for DB} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=D}
C {lab_pin.sym} 420 -270 0 1 {name=l6 lab=DB}
C {lab_pin.sym} 420 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {twice the nMOS for equal edges} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9 lab=SINK}
C {lab_pin.sym} 820 -270 0 1 {name=l10 lab=XA}
C {lab_pin.sym} 820 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDD}
T {rising trip, L as the reference Vsg device; gate is most of C_T} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l13 lab=XA}
C {lab_pin.sym} 1220 -330 0 1 {name=l14 lab=SINK}
C {lab_pin.sym} 1220 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l16 lab=VSS}
T {regeneration, pulls SINK down once XA rises} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l17 lab=D}
C {lab_pin.sym} 20 -20 0 1 {name=l18 lab=SINK}
C {lab_pin.sym} 20 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l20 lab=VDD}
T {precharge of SINK while D is low} -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l21 lab=DB}
C {lab_pin.sym} 420 -80 0 1 {name=l22 lab=XA}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=VSS}
T {holds XA low while D is low; small, off at the edge} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l25 lab=SOURCE}
C {lab_pin.sym} 820 -80 0 1 {name=l26 lab=YB}
C {lab_pin.sym} 820 -20 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l28 lab=VSS}
T {falling trip, same L as the rising trip} 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -50 0 0 {name=l29 lab=YB}
C {lab_pin.sym} 1220 -20 0 1 {name=l30 lab=SOURCE}
C {lab_pin.sym} 1220 -80 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -50 0 1 {name=l32 lab=VDD}
T {regeneration, pulls SOURCE up once YB falls} 1140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=D}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=SOURCE}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {precharge of SOURCE while D is high} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 420 230 0 1 {name=l38 lab=YB}
C {lab_pin.sym} 420 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=VDD}
T {holds YB high while D is high} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l41 lab=SINK}
C {lab_pin.sym} 820 230 0 1 {name=l42 lab=Q}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VDD}
T {output pull-up, drives the next cell and a restorer} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=SOURCE}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=Q}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {output pull-down} 1140 250 0 0 0.2 0.2 {}
