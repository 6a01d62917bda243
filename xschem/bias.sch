v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    Reference current mirror with power-down
------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
T {L 0.5: low leakage
when cut} 470 20 0 1 0.2 0.2 {}
T {L 0.5: low leakage
when cut} 980 20 0 0 0.2 0.2 {}
T {1:1 mirror} 540 280 0 0 0.2 0.2 {}
T {2/2: mirror diode} 660 280 0 0 0.2 0.2 {}
T {0.5/0.5: holds the
pin at vdd asleep} 420 -250 0 0 0.2 0.2 {}
T {4/0.5, well on source:
cuts iref asleep} 770 -150 0 0 0.2 0.2 {}
T {0.5/0.5: mirror
gates off asleep} 870 -70 0 0 0.2 0.2 {}
T {1:1 mirror} 900 280 0 0 0.2 0.2 {}
C {iopin.sym} 720 -200 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -50 0 0 {name=p2 lab=pd}
C {iopin.sym} 540 -200 0 0 {name=p3 lab=ibias1}
C {iopin.sym} 900 -200 0 0 {name=p4 lab=ibias2}
C {iopin.sym} -200 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MNG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=M0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 180 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 1 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 40 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -50 0 0 {name=l1 lab=pdb}
C {lab_wire.sym} 540 110 0 0 {name=l2 lab=a1}
C {lab_wire.sym} 900 110 0 0 {name=l3 lab=a2}
C {lab_wire.sym} 590 -180 0 0 {name=l4 lab=pdb}
C {lab_wire.sym} 660 -100 0 0 {name=l5 lab=pd}
C {lab_wire.sym} 760 -20 0 0 {name=l6 lab=pd}
C {lab_wire.sym} 850 10 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 780 120 0 0 {name=l8 lab=g}
N -200 -260 20 -260 {lab=vdd}
N 20 -260 60 -260 {lab=vdd}
N 60 -260 660 -260 {lab=vdd}
N 660 -260 690 -260 {lab=vdd}
N 20 -150 20 -260 {lab=vdd}
N 20 -120 60 -120 {lab=vdd}
N 60 -120 60 -260 {lab=vdd}
N -20 -120 -20 -50 {lab=pd}
N -20 -50 -20 20 {lab=pd}
N -200 -50 -20 -50 {lab=pd}
N 20 -90 20 -50 {lab=pdb}
N 20 -50 20 -10 {lab=pdb}
N 20 -50 300 -50 {lab=pdb}
N 300 -50 640 -50 {lab=pdb}
N 640 -50 640 40 {lab=pdb}
N 580 40 640 40 {lab=pdb}
N 640 40 860 40 {lab=pdb}
N 540 10 540 -200 {lab=ibias1}
N 900 10 900 -200 {lab=ibias2}
N 540 70 540 110 {lab=a1}
N 540 110 540 150 {lab=a1}
N 900 70 900 110 {lab=a2}
N 900 110 900 150 {lab=a2}
N 720 -200 720 -150 {lab=iref}
N 720 -150 720 -140 {lab=iref}
N 720 -140 720 -130 {lab=iref}
N 660 -150 720 -150 {lab=iref}
N 720 -100 750 -100 {lab=iref}
N 750 -100 750 -140 {lab=iref}
N 750 -140 720 -140 {lab=iref}
N 660 -210 660 -260 {lab=vdd}
N 660 -180 690 -180 {lab=vdd}
N 690 -180 690 -260 {lab=vdd}
N 590 -180 620 -180 {lab=pdb}
N 660 -100 680 -100 {lab=pd}
N 720 -70 720 -50 {lab=g}
N 720 -50 720 120 {lab=g}
N 720 -50 820 -50 {lab=g}
N 720 150 720 120 {lab=g}
N 640 120 720 120 {lab=g}
N 640 120 640 180 {lab=g}
N 580 180 640 180 {lab=g}
N 640 180 680 180 {lab=g}
N 720 120 820 120 {lab=g}
N 820 120 820 180 {lab=g}
N 820 180 860 180 {lab=g}
N 760 -20 780 -20 {lab=pd}
N 820 -20 850 -20 {lab=vss}
N 850 -20 850 10 {lab=vss}
N 820 10 850 10 {lab=vss}
N 540 40 500 40 {lab=vss}
N 500 40 500 180 {lab=vss}
N 540 180 500 180 {lab=vss}
N 500 180 500 260 {lab=vss}
N 900 40 940 40 {lab=vss}
N 940 40 940 180 {lab=vss}
N 900 180 940 180 {lab=vss}
N 940 180 940 260 {lab=vss}
N 720 180 760 180 {lab=vss}
N 760 180 760 260 {lab=vss}
N 20 50 20 260 {lab=vss}
N 20 20 60 20 {lab=vss}
N 60 20 60 260 {lab=vss}
N 540 210 540 260 {lab=vss}
N 720 210 720 260 {lab=vss}
N 900 210 900 260 {lab=vss}
N -200 260 20 260 {lab=vss}
N 20 260 60 260 {lab=vss}
N 60 260 500 260 {lab=vss}
N 500 260 540 260 {lab=vss}
N 540 260 720 260 {lab=vss}
N 720 260 760 260 {lab=vss}
N 760 260 900 260 {lab=vss}
N 900 260 940 260 {lab=vss}
