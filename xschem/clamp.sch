v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clamp.sch    Overvoltage clamp for a unit-capacitor node
------------------------------------------------------------} -300 -620 0 0 0.3 0.3 {}
T {detector} -60 -480 0 0 0.3 0.3 {}
T {gate stage} 260 -480 0 0 0.3 0.3 {}
T {clamp} 700 -480 0 0 0.3 0.3 {}
T {0.5/1: three in series,
onset near 1.4 V,
gates at vss} -280 -240 0 0 0.2 0.2 {}
T {about 460 kOhm:
leakage below 1 nA
at 0.35 V} 40 110 0 0 0.2 0.2 {}
T {pull-up of y,
MP3 off until x rises} 300 -375 0 0 0.2 0.2 {}
T {1/0.45: sinks the
RY current} 330 100 0 0 0.2 0.2 {}
T {4/0.4: pulls the
clamp gate to node} 560 -160 0 0 0.2 0.2 {}
T {holds MM off
below the onset} 500 95 0 0 0.2 0.2 {}
T {40 um: about 3 mA
at 1.5 V} 800 -130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=node}
C {iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MD2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MD3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=RX w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -20 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 -250 0 0 {name=RY w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -150 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RG w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -60 0 0 {name=MM l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 -250 0 0 {name=l1 lab=a}
C {lab_wire.sym} 20 -150 0 0 {name=l2 lab=b}
C {lab_wire.sym} 130 -20 0 0 {name=l3 lab=x}
C {lab_wire.sym} 360 -150 0 0 {name=l4 lab=y}
C {lab_wire.sym} 590 -60 0 0 {name=l5 lab=g}
N -300 -400 20 -400 {lab=node}
N 20 -400 60 -400 {lab=node}
N 60 -400 280 -400 {lab=node}
N 280 -400 480 -400 {lab=node}
N 480 -400 520 -400 {lab=node}
N 520 -400 740 -400 {lab=node}
N -300 300 -60 300 {lab=vss}
N -60 300 20 300 {lab=vss}
N 20 300 280 300 {lab=vss}
N 280 300 320 300 {lab=vss}
N 320 300 480 300 {lab=vss}
N 480 300 740 300 {lab=vss}
N 740 300 780 300 {lab=vss}
N 20 -400 20 -330 {lab=node}
N 20 -300 60 -300 {lab=node}
N 20 -200 60 -200 {lab=node}
N 20 -100 60 -100 {lab=node}
N 60 -100 60 -200 {lab=node}
N 60 -200 60 -300 {lab=node}
N 60 -300 60 -400 {lab=node}
N 20 -270 20 -250 {lab=a}
N 20 -250 20 -230 {lab=a}
N 20 -170 20 -150 {lab=b}
N 20 -150 20 -130 {lab=b}
N -20 -300 -60 -300 {lab=vss}
N -20 -200 -60 -200 {lab=vss}
N -20 -100 -60 -100 {lab=vss}
N -60 -300 -60 -200 {lab=vss}
N -60 -200 -60 -100 {lab=vss}
N -60 -100 -60 300 {lab=vss}
N 20 -70 20 -20 {lab=x}
N 20 -20 20 10 {lab=x}
N 20 70 20 300 {lab=vss}
N 20 -20 130 -20 {lab=x}
N 130 -20 240 -20 {lab=x}
N 280 -400 280 -280 {lab=node}
N 280 -220 280 -150 {lab=y}
N 280 -150 280 -50 {lab=y}
N 280 -150 360 -150 {lab=y}
N 360 -150 440 -150 {lab=y}
N 280 -20 320 -20 {lab=vss}
N 320 -20 320 300 {lab=vss}
N 280 10 280 300 {lab=vss}
N 480 -400 480 -180 {lab=node}
N 480 -150 520 -150 {lab=node}
N 520 -150 520 -400 {lab=node}
N 480 -120 480 -60 {lab=g}
N 480 -60 480 -30 {lab=g}
N 480 30 480 300 {lab=vss}
N 480 -60 590 -60 {lab=g}
N 590 -60 700 -60 {lab=g}
N 740 -400 740 -90 {lab=node}
N 740 -30 740 300 {lab=vss}
N 740 -60 780 -60 {lab=vss}
N 780 -60 780 300 {lab=vss}
