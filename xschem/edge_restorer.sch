v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_restorer.sch -- restores one edge onto a tap} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=A}
C {opin.sym} -400 -460 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=AB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {light load on the cell output} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=A}
C {lab_pin.sym} 420 -270 0 1 {name=l6 lab=AB}
C {lab_pin.sym} 420 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {pMOS twice the nMOS} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 820 -330 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VSS}
T {drives one unit inverter and the tap route} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 1220 -270 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 1220 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l16 lab=VDD}
T {pMOS twice the nMOS} 1140 -250 0 0 0.2 0.2 {}
