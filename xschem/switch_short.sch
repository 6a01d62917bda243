v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
switch_short.sch    hv transmission gate shorting an electrode pin
------------------------------------------------------------} -260 -340 0 0 0.3 0.3 {}
T {24/0.4: its gate overlap returns the
charge that MN1 leaves on a at opening} 40 -220 0 0 0.2 0.2 {}
T {3/0.45: 0.5 to 2 kOhm, small against
the 10 kOhm electrode} 40 180 0 0 0.2 0.2 {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=a}
C {iopin.sym} 240 0 0 0 {name=p2 lab=b}
C {ipin.sym} -240 170 0 0 {name=p3 lab=gn}
C {ipin.sym} -240 -170 0 0 {name=p4 lab=gp}
C {iopin.sym} -240 -260 0 1 {name=p5 lab=vddh}
C {iopin.sym} -240 260 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -130 1 0 {name=MP1 l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 130 3 0 {name=MN1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -20 0 0 {name=l1 lab=vddh}
C {lab_pin.sym} 0 20 0 0 {name=l2 lab=vss}
N -240 0 -80 0 {lab=a}
N -80 0 -80 -110 {lab=a}
N -80 -110 -30 -110 {lab=a}
N -80 0 -80 110 {lab=a}
N -80 110 -30 110 {lab=a}
N 30 -110 80 -110 {lab=b}
N 80 -110 80 0 {lab=b}
N 30 110 80 110 {lab=b}
N 80 110 80 0 {lab=b}
N 80 0 240 0 {lab=b}
N 0 -150 0 -170 {lab=gp}
N -240 -170 0 -170 {lab=gp}
N 0 150 0 170 {lab=gn}
N -240 170 0 170 {lab=gn}
N 0 -110 0 -20 {lab=vddh}
N 0 110 0 20 {lab=vss}
