v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -320 0 0 0.4 0.4 {}
T {clamp.sch    Overvoltage clamp for a unit-capacitor node} -400 -290 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=node}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 80 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -90 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=node}
T {detector stack, gates at vss} 160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -120 0 0 {name=MD2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 -120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -90 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 -120 0 0 {name=l8 sig_type=std_logic lab=node}
T {three in series: onset near 1.2 V} 580 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -120 0 0 {name=MD3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -90 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 -120 0 0 {name=l12 sig_type=std_logic lab=node}
C {sg13g2_pr/rppd.sym} 1360 -120 0 0 {name=RX w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -150 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1360 -90 0 0 {name=l14 sig_type=std_logic lab=vss}
T {about 460 kOhm: leakage below 1 nA at 0.35 V} 1420 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 140 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 140 0 0 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 140 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 140 0 0 {name=RY w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 110 0 0 {name=l19 sig_type=std_logic lab=node}
C {lab_pin.sym} 520 170 0 0 {name=l20 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 140 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=l21 sig_type=std_logic lab=node}
C {lab_pin.sym} 920 140 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 960 170 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 960 140 0 0 {name=l24 sig_type=std_logic lab=node}
T {pulls the clamp gate to node} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 140 0 0 {name=RG w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 110 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 1360 170 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MM l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l27 sig_type=std_logic lab=node}
C {lab_pin.sym} 80 400 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {40 um: about 3 mA at 1.5 V} 160 340 0 0 0.2 0.2 {}
