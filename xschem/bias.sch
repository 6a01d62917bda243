v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -320 0 0 0.4 0.4 {}
T {bias.sch    Reference current mirror with power-down} -400 -290 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=ibias1}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=ibias2}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -120 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 -90 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 500 -120 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 -90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=M0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 -120 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 -90 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2/2: takes iref awake and asleep, pin near 0.5 V} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -120 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1340 -120 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1380 -90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1:1 mirror} 1420 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 80 140 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 170 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 140 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1:1 mirror} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 0 {name=l21 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 500 140 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 170 0 0 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 540 140 0 0 {name=l24 sig_type=std_logic lab=vss}
T {L 0.5: low leakage when cut} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=l25 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 920 140 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 960 170 0 0 {name=l27 sig_type=std_logic lab=a2}
C {lab_pin.sym} 960 140 0 0 {name=l28 sig_type=std_logic lab=vss}
T {L 0.5: low leakage when cut} 1000 80 0 0 0.2 0.2 {}
