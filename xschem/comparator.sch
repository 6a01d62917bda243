v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch    Continuous-time comparator with regenerative load
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
T {sleep holds d1, d2 and o2 low, which sets f high and out low} -420 -250 0 0 0.25 0.25 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -360 -120 0 0 {name=p2 lab=inm}
C {opin.sym} -360 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -360 -40 0 0 {name=p4 lab=ibias}
C {ipin.sym} -360 0 0 0 {name=p5 lab=pd}
C {iopin.sym} -360 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -360 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=pdb}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l16 lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 540 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=vdd}
T {2/0.5: takes the 10 uA reference} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=ibias}
C {lab_pin.sym} 760 0 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} 800 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=vdd}
T {stops the mirror in sleep} 810 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MT l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l24 lab=cs}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1060 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l27 lab=vdd}
T {8 x MB: 80 uA tail} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l28 lab=d1}
C {lab_pin.sym} 1280 0 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 1320 -30 0 1 {name=l30 lab=cs}
C {lab_pin.sym} 1320 0 0 1 {name=l31 lab=cs}
T {10/0.5 in two fingers: pair alone 1.4 mV sigma} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=d2}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=inm}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=cs}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=cs}
T {10/0.5 in two fingers: pair alone 1.4 mV sigma} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l36 lab=d1}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l39 lab=vss}
T {diode load} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l40 lab=d2}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l43 lab=vss}
T {diode load} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M5 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l44 lab=d1}
C {lab_pin.sym} 760 200 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l47 lab=vss}
T {half of M3: gain 2, no hysteresis} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M6 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l48 lab=d2}
C {lab_pin.sym} 1020 200 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1060 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l51 lab=vss}
T {half of M4: gain 2, no hysteresis} 1070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l52 lab=d1}
C {lab_pin.sym} 1280 200 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 1320 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l56 lab=d2}
C {lab_pin.sym} -20 400 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 20 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M7 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l60 lab=e}
C {lab_pin.sym} 240 400 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 280 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l63 lab=vss}
T {1.2 x M4: idle while inp is below inm} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M8 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l64 lab=o2}
C {lab_pin.sym} 500 400 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 540 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l67 lab=vss}
T {1.2 x M3} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l68 lab=e}
C {lab_pin.sym} 760 400 0 0 {name=l69 lab=e}
C {lab_pin.sym} 800 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l72 lab=o2}
C {lab_pin.sym} 1020 400 0 0 {name=l73 lab=e}
C {lab_pin.sym} 1060 370 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MZO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l76 lab=o2}
C {lab_pin.sym} 1280 400 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 1320 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MZOD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l80 lab=o2}
C {lab_pin.sym} -20 600 0 0 {name=l81 lab=pdb}
C {lab_pin.sym} 20 630 0 1 {name=l82 lab=o2}
C {lab_pin.sym} 20 600 0 1 {name=l83 lab=vss}
T {dummy: takes up the charge MZO leaves on o2 at wake} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l84 lab=f}
C {lab_pin.sym} 240 600 0 0 {name=l85 lab=o2}
C {lab_pin.sym} 280 570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=l87 lab=vdd}
T {half of M10: replica stage, trips at o2 = e} 290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M12 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l88 lab=f}
C {lab_pin.sym} 500 600 0 0 {name=l89 lab=d2}
C {lab_pin.sym} 540 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l91 lab=vss}
T {half of M7} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l92 lab=out}
C {lab_pin.sym} 760 600 0 0 {name=l93 lab=f}
C {lab_pin.sym} 800 570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l95 lab=vdd}
T {1.5/0.13: sharp rise into the toggle input and wire} 810 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNO l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l96 lab=out}
C {lab_pin.sym} 1020 600 0 0 {name=l97 lab=f}
C {lab_pin.sym} 1060 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l99 lab=vss}
T {0.4/0.13: release edge only, light load on f} 1070 530 0 0 0.2 0.2 {}
