v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clamp.sch    Overvoltage clamp for a unit-capacitor node
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=node}
C {iopin.sym} -360 -120 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=node}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=node}
T {detector stack, gates at vss} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MD2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=node}
T {three in series: onset near 1.4 V} 290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MD3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 540 0 0 1 {name=l14 lab=node}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RX w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 780 30 0 1 {name=l16 lab=vss}
T {about 460 kOhm: leakage below 1 nA at 0.35 V} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RY w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 lab=node}
C {lab_pin.sym} 1300 30 0 1 {name=l22 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=g}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=y}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=node}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=node}
T {pulls the clamp gate to node} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RG w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l27 lab=g}
C {lab_pin.sym} 260 230 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MM l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=node}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=g}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {40 um: about 3 mA at 1.5 V} 550 130 0 0 0.2 0.2 {}
