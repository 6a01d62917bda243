v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    Reference current mirror with power-down
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=iref}
C {ipin.sym} -360 -120 0 0 {name=p2 lab=pd}
C {iopin.sym} -360 -80 0 0 {name=p3 lab=ibias1}
C {iopin.sym} -360 -40 0 0 {name=p4 lab=ibias2}
C {iopin.sym} -360 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=pdb}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vss}
T {2/2: takes iref awake and asleep, pin near 0.5 V} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=a1}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=vss}
T {1:1 mirror} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=a2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=iref}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=vss}
T {1:1 mirror} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=ibias1}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=vss}
T {L 0.5: low leakage when cut} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=ibias2}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
T {L 0.5: low leakage when cut} 30 130 0 0 0.2 0.2 {}
