v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
switch_short.sch    hv transmission gate for SH1 and SH2
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=a}
C {iopin.sym} -360 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -360 -80 0 0 {name=p3 lab=gn}
C {ipin.sym} -360 -40 0 0 {name=p4 lab=gp}
C {iopin.sym} -360 0 0 0 {name=p5 lab=vddh}
C {iopin.sym} -360 40 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=gn}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {3/0.45: 0.5 to 2 kOhm, small against the 10 kOhm electrode} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l11 lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=vddh}
T {24/0.4: its gate overlap returns the charge MN1 leaves on a at opening} 290 -70 0 0 0.2 0.2 {}
