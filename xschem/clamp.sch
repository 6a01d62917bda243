v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clamp.sch    Overvoltage clamp for a unit-capacitor node
------------------------------------------------------------} -300 -620 0 0 0.3 0.3 {}
T {level detector} -100 -480 0 0 0.3 0.3 {}
T {step detector} 240 -480 0 0 0.3 0.3 {}
T {gate stage} 540 -480 0 0 0.3 0.3 {}
T {clamp} 780 -480 0 0 0.3 0.3 {}
T {0.5/8: below 1 nA up to
0.43 V at 85 C} -280 -340 0 0 0.2 0.2 {}
T {about 3 MOhm: xd reaches
0.5 V near 1.1 V} -230 -60 0 0 0.2 0.2 {}
T {1/0.45: trips on xd} 60 -110 0 0 0.2 0.2 {}
T {20 fF: xf takes 0.8
of a step on node} 300 -330 0 0 0.2 0.2 {}
T {0.5/0.45, gate at vss:
holds xf from going
below vss} 300 60 0 0 0.2 0.2 {}
T {3/0.45: pulls y down
within 0.5 ns} 430 -160 0 0 0.2 0.2 {}
T {about 270 kOhm:
holds MP3 off} 580 -360 0 0 0.2 0.2 {}
T {10/0.4: charges g
within 0.5 ns} 680 -270 0 0 0.2 0.2 {}
T {about 270 kOhm:
holds MM off} 680 40 0 0 0.2 0.2 {}
T {20 um: about 1 mA
at 1.2 V} 870 -130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=node}
C {iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MD l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 20 -30 0 0 {name=RXD w=0.5e-6 l=1100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -160 0 0 {name=MN2D l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=CC model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 20 0 0 {name=MR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2F l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 560 -310 0 0 {name=RY w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -220 0 0 {name=MP3 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 660 0 0 0 {name=RG w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=MM l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 -160 0 0 {name=l1 lab=xd}
C {lab_wire.sym} 140 -220 0 0 {name=l2 lab=y}
C {lab_wire.sym} 280 -180 0 0 {name=l3 lab=xf}
C {lab_wire.sym} 420 -160 0 0 {name=l4 lab=y}
C {lab_wire.sym} 560 -220 0 0 {name=l5 lab=y}
C {lab_wire.sym} 720 -60 0 0 {name=l6 lab=g}
N -300 -400 20 -400 {lab=node}
N 20 -400 60 -400 {lab=node}
N 60 -400 280 -400 {lab=node}
N 280 -400 560 -400 {lab=node}
N 560 -400 660 -400 {lab=node}
N 660 -400 700 -400 {lab=node}
N 700 -400 820 -400 {lab=node}
N -300 300 -60 300 {lab=vss}
N -60 300 20 300 {lab=vss}
N 20 300 140 300 {lab=vss}
N 140 300 180 300 {lab=vss}
N 180 300 220 300 {lab=vss}
N 220 300 280 300 {lab=vss}
N 280 300 320 300 {lab=vss}
N 320 300 420 300 {lab=vss}
N 420 300 460 300 {lab=vss}
N 460 300 660 300 {lab=vss}
N 660 300 820 300 {lab=vss}
N 820 300 860 300 {lab=vss}
N 20 -400 20 -330 {lab=node}
N 20 -300 60 -300 {lab=node}
N 60 -300 60 -400 {lab=node}
N -20 -300 -60 -300 {lab=vss}
N -60 -300 -60 300 {lab=vss}
N 20 -270 20 -160 {lab=xd}
N 20 -160 20 -60 {lab=xd}
N 20 -160 100 -160 {lab=xd}
N 20 0 20 300 {lab=vss}
N 140 -190 140 -220 {lab=y}
N 140 -130 140 300 {lab=vss}
N 140 -160 180 -160 {lab=vss}
N 180 -160 180 300 {lab=vss}
N 280 -400 280 -330 {lab=node}
N 280 -270 280 -180 {lab=xf}
N 280 -180 280 -100 {lab=xf}
N 280 -100 280 -10 {lab=xf}
N 280 -100 380 -100 {lab=xf}
N 280 50 280 300 {lab=vss}
N 240 20 220 20 {lab=vss}
N 220 20 220 300 {lab=vss}
N 280 20 320 20 {lab=vss}
N 320 20 320 300 {lab=vss}
N 420 -130 420 -160 {lab=y}
N 420 -70 420 300 {lab=vss}
N 420 -100 460 -100 {lab=vss}
N 460 -100 460 300 {lab=vss}
N 560 -400 560 -340 {lab=node}
N 560 -280 560 -220 {lab=y}
N 560 -220 620 -220 {lab=y}
N 660 -400 660 -250 {lab=node}
N 660 -220 700 -220 {lab=node}
N 700 -220 700 -400 {lab=node}
N 660 -190 660 -60 {lab=g}
N 660 -60 660 -30 {lab=g}
N 660 -60 720 -60 {lab=g}
N 720 -60 780 -60 {lab=g}
N 660 30 660 300 {lab=vss}
N 820 -400 820 -90 {lab=node}
N 820 -30 820 300 {lab=vss}
N 820 -60 860 -60 {lab=vss}
N 860 -60 860 300 {lab=vss}
