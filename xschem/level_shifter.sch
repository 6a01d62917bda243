v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shifter.sch    1.2 V to VDDH shifter, fast
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=in}
C {opin.sym} -360 -120 0 0 {name=p2 lab=out}
C {opin.sym} -360 -80 0 0 {name=p3 lab=outb}
C {iopin.sym} -360 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p5 lab=vddh}
C {iopin.sym} -360 40 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
T {2/0.13: own input inverter} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=inb}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vss}
T {6/0.13: lv pull-down, full 1.08 V drive} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=a}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=vss}
T {10/0.45: cascode at vdd, x1 stays below 1.1 V} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=inb}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=vss}
T {mirror of MN2 and MN3} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=b}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=b}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vddh}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vddh}
T {0.6/0.4: weak load, loses to the pull-down at ss} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l35 lab=b}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=a}
C {lab_pin.sym} 280 170 0 1 {name=l37 lab=vddh}
C {lab_pin.sym} 280 200 0 1 {name=l38 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=out}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=a}
C {lab_pin.sym} 540 170 0 1 {name=l41 lab=vddh}
C {lab_pin.sym} 540 200 0 1 {name=l42 lab=vddh}
T {2/0.4 over 1/0.45: output inverters} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l43 lab=out}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=a}
C {lab_pin.sym} 800 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=b}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=vddh}
C {lab_pin.sym} 1060 200 0 1 {name=l50 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 1280 200 0 0 {name=l52 lab=b}
C {lab_pin.sym} 1320 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l55 lab=b}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=vss}
T {1/0.45: b low while a is high, so out stays low while VDD is down} 30 330 0 0 0.2 0.2 {}
