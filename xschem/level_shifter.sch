v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shifter.sch    1.2 V to VDDH shifter, fast
------------------------------------------------------------} -700 -480 0 0 0.3 0.3 {}
T {2/0.13: own input inverter} -620 -170 0 0 0.2 0.2 {}
T {0.6/0.4: weak load,
loses to the pull-down at ss} -170 -250 0 1 0.2 0.2 {}
T {10/0.45: cascode at vdd,
x1 stays below 1.1 V} -200 -40 0 1 0.2 0.2 {}
T {6/0.13: lv pull-down,
full 1.08 V drive} -200 80 0 1 0.2 0.2 {}
T {mirror of MN2 and MN3} 150 -15 0 0 0.2 0.2 {}
T {2/0.4 over 1/0.45: output inverters} 380 -360 0 0 0.2 0.2 {}
T {1/0.45: holds b low while a is high,
so out stays low while VDD is down} 250 215 0 0 0.2 0.2 {}
C {ipin.sym} -700 40 0 0 {name=p1 lab=in}
C {opin.sym} 560 -70 0 0 {name=p2 lab=out}
C {opin.sym} 860 -70 0 0 {name=p3 lab=outb}
C {iopin.sym} -700 -120 0 1 {name=p4 lab=vdd}
C {iopin.sym} 860 -300 0 0 {name=p5 lab=vddh}
C {iopin.sym} -700 200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -20 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -60 0 0 {name=MN3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 1 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -60 0 1 {name=MN5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -200 0 1 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -200 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 140 0 1 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -420 40 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -180 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 180 60 0 1 {name=l3 lab=inb}
C {lab_pin.sym} -180 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} -100 -120 0 0 {name=l6 lab=a}
C {lab_wire.sym} 100 -110 0 1 {name=l7 lab=b}
C {lab_wire.sym} -100 0 0 0 {name=l8 lab=x1}
C {lab_wire.sym} 100 0 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 340 -70 0 0 {name=l10 lab=a}
C {lab_pin.sym} 640 -70 0 0 {name=l11 lab=b}
N -700 -120 -540 -120 {lab=vdd}
N -540 -120 -500 -120 {lab=vdd}
N -540 -50 -540 -120 {lab=vdd}
N -540 -20 -500 -20 {lab=vdd}
N -500 -20 -500 -120 {lab=vdd}
N -580 -20 -580 40 {lab=in}
N -580 40 -580 100 {lab=in}
N -700 40 -580 40 {lab=in}
N -540 10 -540 40 {lab=inb}
N -540 40 -540 70 {lab=inb}
N -540 40 -420 40 {lab=inb}
N -540 130 -540 200 {lab=vss}
N -540 100 -500 100 {lab=vss}
N -500 100 -500 200 {lab=vss}
N -140 -300 -100 -300 {lab=vddh}
N -100 -300 100 -300 {lab=vddh}
N 100 -300 140 -300 {lab=vddh}
N 140 -300 420 -300 {lab=vddh}
N 420 -300 460 -300 {lab=vddh}
N 460 -300 720 -300 {lab=vddh}
N 720 -300 760 -300 {lab=vddh}
N 760 -300 860 -300 {lab=vddh}
N -700 200 -540 200 {lab=vss}
N -540 200 -500 200 {lab=vss}
N -500 200 -100 200 {lab=vss}
N -100 200 -60 200 {lab=vss}
N -60 200 60 200 {lab=vss}
N 60 200 100 200 {lab=vss}
N 100 200 260 200 {lab=vss}
N 260 200 300 200 {lab=vss}
N 300 200 420 200 {lab=vss}
N 420 200 460 200 {lab=vss}
N 460 200 720 200 {lab=vss}
N 720 200 760 200 {lab=vss}
N -100 -230 -100 -300 {lab=vddh}
N -100 -200 -140 -200 {lab=vddh}
N -140 -200 -140 -300 {lab=vddh}
N 100 -230 100 -300 {lab=vddh}
N 100 -200 140 -200 {lab=vddh}
N 140 -200 140 -300 {lab=vddh}
N -100 -170 -100 -150 {lab=a}
N -100 -150 -100 -120 {lab=a}
N -100 -120 -100 -90 {lab=a}
N -100 -150 30 -150 {lab=a}
N 30 -150 30 -200 {lab=a}
N 30 -200 60 -200 {lab=a}
N 100 -170 100 -130 {lab=b}
N 100 -130 100 -110 {lab=b}
N 100 -110 100 -90 {lab=b}
N 100 -130 -30 -130 {lab=b}
N -30 -130 -30 -200 {lab=b}
N -30 -200 -60 -200 {lab=b}
N -180 -60 -140 -60 {lab=vdd}
N 180 -60 140 -60 {lab=vdd}
N -100 -30 -100 0 {lab=x1}
N -100 0 -100 30 {lab=x1}
N 100 -30 100 0 {lab=x2}
N 100 0 100 30 {lab=x2}
N -180 60 -140 60 {lab=in}
N 180 60 140 60 {lab=inb}
N -100 -60 -60 -60 {lab=vss}
N -60 -60 -60 60 {lab=vss}
N -100 60 -60 60 {lab=vss}
N -60 60 -60 200 {lab=vss}
N 100 -60 60 -60 {lab=vss}
N 60 -60 60 60 {lab=vss}
N 100 60 60 60 {lab=vss}
N 60 60 60 200 {lab=vss}
N -100 90 -100 200 {lab=vss}
N 100 90 100 200 {lab=vss}
N 420 -230 420 -300 {lab=vddh}
N 420 -200 460 -200 {lab=vddh}
N 460 -200 460 -300 {lab=vddh}
N 380 -200 380 -70 {lab=a}
N 380 -70 380 60 {lab=a}
N 340 -70 380 -70 {lab=a}
N 420 -170 420 -70 {lab=out}
N 420 -70 420 30 {lab=out}
N 420 -70 560 -70 {lab=out}
N 420 90 420 200 {lab=vss}
N 420 60 460 60 {lab=vss}
N 460 60 460 200 {lab=vss}
N 720 -230 720 -300 {lab=vddh}
N 720 -200 760 -200 {lab=vddh}
N 760 -200 760 -300 {lab=vddh}
N 680 -200 680 -70 {lab=b}
N 680 -70 680 60 {lab=b}
N 640 -70 680 -70 {lab=b}
N 720 -170 720 -70 {lab=outb}
N 720 -70 720 30 {lab=outb}
N 720 -70 860 -70 {lab=outb}
N 720 90 720 200 {lab=vss}
N 720 60 760 60 {lab=vss}
N 760 60 760 200 {lab=vss}
N 300 110 300 -110 {lab=b}
N 300 -110 100 -110 {lab=b}
N 380 60 380 140 {lab=a}
N 380 140 340 140 {lab=a}
N 300 170 300 200 {lab=vss}
N 300 140 260 140 {lab=vss}
N 260 140 260 200 {lab=vss}
