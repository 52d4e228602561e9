v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell.sch -- thyristor delay cell with static triggering} -200 -480 0 0 0.4 0.4 {}
T {input inverter} -80 -420 0 0 0.3 0.3 {}
T {rising half} 200 -420 0 0 0.3 0.3 {}
T {falling half} 680 -420 0 0 0.3 0.3 {}
T {output} 1160 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {opin.sym} 1400 0 0 0 {name=p2 lab=Q}
C {iopin.sym} 1400 120 0 0 {name=p3 lab=SINK}
C {iopin.sym} 1400 -120 0 0 {name=p4 lab=SOURCE}
C {iopin.sym} -200 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p6 lab=VSS}
C {lab_wire.sym} 450 -100 0 0 {name=l1 sig_type=std_logic lab=XA}
C {lab_wire.sym} 760 100 0 0 {name=l2 sig_type=std_logic lab=YB}
C {lab_wire.sym} 250 40 0 0 {name=l3 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MP1 l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MN2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 1 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 1 {name=MN1 l=0.3u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 1 {name=MNR2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPQ l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNQ l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DB drives two hold gates} -120 -370 0 0 0.2 0.2 {}
T {half the pMOS} -120 300 0 0 0.2 0.2 {}
T {small overlap on SINK;
MNR1 has cut MN2 first} 120 -370 0 0 0.2 0.2 {}
T {trip, L of the reference
Vsg device; gate is most
of C_T, two fingers
halve the XA drain} 300 -370 0 0 0.2 0.2 {}
T {regenerates SINK;
small gate keeps XA light} 300 300 0 0 0.2 0.2 {}
T {beats MP1 at sf and fs;
clears XA early, so SINK
is precharged before the
falling half trips} 480 300 0 0 0.2 0.2 {}
T {clears YB early, so MP2
stops fighting MNR2
when D rises} 600 -370 0 0 0.2 0.2 {}
T {regenerates SOURCE, the
heavier trigger node;
levels the falling flip} 780 -370 0 0 0.2 0.2 {}
T {trip, L of the reference
Vsg device; wider for a
faster falling turn-on} 760 300 0 0 0.2 0.2 {}
T {beats MP2 at sf
when D rises} 940 300 0 0 0.2 0.2 {}
T {drives a cell, its leg
switches and a restorer} 1140 -370 0 0 0.2 0.2 {}
T {pulls Q down as SOURCE
passes its threshold;
levels the falling flip} 1140 300 0 0 0.2 0.2 {}
N -200 -260 20 -260 {lab=VDD}
N 20 -260 220 -260 {lab=VDD}
N 220 -260 380 -260 {lab=VDD}
N 380 -260 700 -260 {lab=VDD}
N 700 -260 820 -260 {lab=VDD}
N 820 -260 1220 -260 {lab=VDD}
N 20 -230 20 -260 {lab=VDD}
N 20 -200 20 -230 {lab=VDD}
N 220 -230 220 -260 {lab=VDD}
N 220 -200 220 -230 {lab=VDD}
N 380 -230 380 -260 {lab=VDD}
N 380 -200 380 -230 {lab=VDD}
N 700 -230 700 -260 {lab=VDD}
N 700 -200 700 -230 {lab=VDD}
N 820 -230 820 -260 {lab=VDD}
N 820 -200 820 -230 {lab=VDD}
N 1220 -230 1220 -260 {lab=VDD}
N 1220 -200 1220 -230 {lab=VDD}
N -200 260 20 260 {lab=VSS}
N 20 260 380 260 {lab=VSS}
N 380 260 540 260 {lab=VSS}
N 540 260 820 260 {lab=VSS}
N 820 260 980 260 {lab=VSS}
N 980 260 1220 260 {lab=VSS}
N 20 230 20 260 {lab=VSS}
N 20 200 20 230 {lab=VSS}
N 380 230 380 260 {lab=VSS}
N 380 200 380 230 {lab=VSS}
N 540 230 540 260 {lab=VSS}
N 540 200 540 230 {lab=VSS}
N 820 230 820 260 {lab=VSS}
N 820 200 820 230 {lab=VSS}
N 980 230 980 260 {lab=VSS}
N 980 200 980 230 {lab=VSS}
N 1220 230 1220 260 {lab=VSS}
N 1220 200 1220 230 {lab=VSS}
N -200 0 -60 0 {lab=D}
N -60 -200 -60 0 {lab=D}
N -60 0 -60 200 {lab=D}
N -60 -200 -20 -200 {lab=D}
N -60 200 -20 200 {lab=D}
N -60 0 160 0 {lab=D}
N 160 0 1040 0 {lab=D}
N 160 -200 160 0 {lab=D}
N 160 -200 180 -200 {lab=D}
N 1040 0 1040 200 {lab=D}
N 1020 200 1040 200 {lab=D}
N 20 -170 20 40 {lab=DB}
N 20 40 20 170 {lab=DB}
N 20 40 250 40 {lab=DB}
N 250 40 480 40 {lab=DB}
N 480 40 640 40 {lab=DB}
N 480 40 480 200 {lab=DB}
N 480 200 500 200 {lab=DB}
N 640 -200 640 40 {lab=DB}
N 640 -200 660 -200 {lab=DB}
N 220 -170 280 -170 {lab=SINK}
N 280 -200 340 -200 {lab=SINK}
N 280 -200 280 -170 {lab=SINK}
N 280 -170 280 120 {lab=SINK}
N 380 170 380 120 {lab=SINK}
N 280 120 380 120 {lab=SINK}
N 380 120 1140 120 {lab=SINK}
N 1140 -200 1140 120 {lab=SINK}
N 1140 -200 1180 -200 {lab=SINK}
N 1140 120 1400 120 {lab=SINK}
N 380 -170 380 -100 {lab=XA}
N 320 -100 380 -100 {lab=XA}
N 380 -100 450 -100 {lab=XA}
N 450 -100 540 -100 {lab=XA}
N 320 -100 320 200 {lab=XA}
N 320 200 340 200 {lab=XA}
N 540 -100 540 170 {lab=XA}
N 700 -170 700 100 {lab=YB}
N 700 100 760 100 {lab=YB}
N 760 100 820 100 {lab=YB}
N 820 100 880 100 {lab=YB}
N 820 170 820 100 {lab=YB}
N 880 -200 880 100 {lab=YB}
N 860 -200 880 -200 {lab=YB}
N 820 -170 820 -120 {lab=SOURCE}
N 820 -120 920 -120 {lab=SOURCE}
N 920 -120 920 170 {lab=SOURCE}
N 920 170 920 200 {lab=SOURCE}
N 860 200 920 200 {lab=SOURCE}
N 920 170 980 170 {lab=SOURCE}
N 920 -120 1100 -120 {lab=SOURCE}
N 1100 -120 1100 200 {lab=SOURCE}
N 1100 200 1180 200 {lab=SOURCE}
N 1100 -120 1400 -120 {lab=SOURCE}
N 1220 -170 1220 0 {lab=Q}
N 1220 0 1220 170 {lab=Q}
N 1220 0 1400 0 {lab=Q}

