v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bbm.sch    Break-before-make gating of ST and RS
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Each output closes its switch only after the driven gates} -420 -250 0 0 0.25 0.25 {}
T {of the conflicting switches have fallen below the hv NMOS threshold.} -420 -220 0 0 0.25 0.25 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=s}
C {ipin.sym} -360 -120 0 0 {name=p2 lab=sb}
C {ipin.sym} -360 -80 0 0 {name=p3 lab=r}
C {ipin.sym} -360 -40 0 0 {name=p4 lab=rb}
C {ipin.sym} -360 0 0 0 {name=p5 lab=fst1}
C {ipin.sym} -360 40 0 0 {name=p6 lab=fst2}
C {ipin.sym} -360 80 0 0 {name=p7 lab=frs1}
C {ipin.sym} -360 120 0 0 {name=p8 lab=frs2}
C {opin.sym} -360 160 0 0 {name=p9 lab=ost1}
C {opin.sym} -360 200 0 0 {name=p10 lab=ost2}
C {opin.sym} -360 240 0 0 {name=p11 lab=ors1}
C {opin.sym} -360 280 0 0 {name=p12 lab=ors2}
C {iopin.sym} -360 320 0 0 {name=p13 lab=vddh}
C {iopin.sym} -360 360 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=ost1}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=fst2}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
T {ost1 = !(r (s + frs1) + fst2), 2/0.45} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l19 lab=ost1}
C {lab_pin.sym} 240 0 0 0 {name=l20 lab=s}
C {lab_pin.sym} 280 30 0 1 {name=l21 lab=o1n}
C {lab_pin.sym} 280 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l23 lab=ost1}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=frs1}
C {lab_pin.sym} 540 30 0 1 {name=l25 lab=o1n}
C {lab_pin.sym} 540 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l27 lab=o1n}
C {lab_pin.sym} 760 0 0 0 {name=l28 lab=r}
C {lab_pin.sym} 800 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l31 lab=o1a}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=r}
C {lab_pin.sym} 1060 -30 0 1 {name=l33 lab=vddh}
C {lab_pin.sym} 1060 0 0 1 {name=l34 lab=vddh}
T {2/0.4: pull-ups, fst2 at output} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l35 lab=o1b}
C {lab_pin.sym} 1280 0 0 0 {name=l36 lab=s}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 lab=vddh}
C {lab_pin.sym} 1320 0 0 1 {name=l38 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l39 lab=o1a}
C {lab_pin.sym} 1540 0 0 0 {name=l40 lab=frs1}
C {lab_pin.sym} 1580 -30 0 1 {name=l41 lab=o1b}
C {lab_pin.sym} 1580 0 0 1 {name=l42 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l43 lab=ost1}
C {lab_pin.sym} 1800 0 0 0 {name=l44 lab=fst2}
C {lab_pin.sym} 1840 -30 0 1 {name=l45 lab=o1a}
C {lab_pin.sym} 1840 0 0 1 {name=l46 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=ost2}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=sb}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=vss}
T {ost2 = !(sb + rb + fst1 + frs2), 1/0.45} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l51 lab=ost2}
C {lab_pin.sym} 240 200 0 0 {name=l52 lab=rb}
C {lab_pin.sym} 280 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l55 lab=ost2}
C {lab_pin.sym} 500 200 0 0 {name=l56 lab=fst1}
C {lab_pin.sym} 540 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l58 lab=vss}
T {2/0.45: ost2 rises only below 0.15 V on fst1} 550 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l59 lab=ost2}
C {lab_pin.sym} 760 200 0 0 {name=l60 lab=frs2}
C {lab_pin.sym} 800 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP5 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l63 lab=o2a}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=rb}
C {lab_pin.sym} 1060 170 0 1 {name=l65 lab=vddh}
C {lab_pin.sym} 1060 200 0 1 {name=l66 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MP6 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l67 lab=o2b}
C {lab_pin.sym} 1280 200 0 0 {name=l68 lab=sb}
C {lab_pin.sym} 1320 170 0 1 {name=l69 lab=o2a}
C {lab_pin.sym} 1320 200 0 1 {name=l70 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=MP7 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l71 lab=o2c}
C {lab_pin.sym} 1540 200 0 0 {name=l72 lab=frs2}
C {lab_pin.sym} 1580 170 0 1 {name=l73 lab=o2b}
C {lab_pin.sym} 1580 200 0 1 {name=l74 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MP8 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l75 lab=ost2}
C {lab_pin.sym} 1800 200 0 0 {name=l76 lab=fst1}
C {lab_pin.sym} 1840 170 0 1 {name=l77 lab=o2c}
C {lab_pin.sym} 1840 200 0 1 {name=l78 lab=vddh}
T {3/0.4: stack of four, late inputs at output} 1850 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l79 lab=ors1}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=sb}
C {lab_pin.sym} 20 430 0 1 {name=l81 lab=r1n}
C {lab_pin.sym} 20 400 0 1 {name=l82 lab=vss}
T {ors1 = !(r (sb + fst1)), 1/0.45} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l83 lab=ors1}
C {lab_pin.sym} 240 400 0 0 {name=l84 lab=fst1}
C {lab_pin.sym} 280 430 0 1 {name=l85 lab=r1n}
C {lab_pin.sym} 280 400 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l87 lab=r1n}
C {lab_pin.sym} 500 400 0 0 {name=l88 lab=r}
C {lab_pin.sym} 540 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=MP9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l91 lab=ors1}
C {lab_pin.sym} 760 400 0 0 {name=l92 lab=r}
C {lab_pin.sym} 800 370 0 1 {name=l93 lab=vddh}
C {lab_pin.sym} 800 400 0 1 {name=l94 lab=vddh}
T {2/0.4: run low closes RS1 at once} 810 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MP10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l95 lab=r1a}
C {lab_pin.sym} 1020 400 0 0 {name=l96 lab=sb}
C {lab_pin.sym} 1060 370 0 1 {name=l97 lab=vddh}
C {lab_pin.sym} 1060 400 0 1 {name=l98 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MP11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l99 lab=ors1}
C {lab_pin.sym} 1280 400 0 0 {name=l100 lab=fst1}
C {lab_pin.sym} 1320 370 0 1 {name=l101 lab=r1a}
C {lab_pin.sym} 1320 400 0 1 {name=l102 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l103 lab=ors2}
C {lab_pin.sym} 1540 400 0 0 {name=l104 lab=fst2}
C {lab_pin.sym} 1580 430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l106 lab=vss}
T {ors2 = !(s r + fst2), 2/0.45} 1590 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l107 lab=ors2}
C {lab_pin.sym} 1800 400 0 0 {name=l108 lab=s}
C {lab_pin.sym} 1840 430 0 1 {name=l109 lab=r2n}
C {lab_pin.sym} 1840 400 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l111 lab=r2n}
C {lab_pin.sym} -20 600 0 0 {name=l112 lab=r}
C {lab_pin.sym} 20 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l115 lab=r2n}
C {lab_pin.sym} 240 600 0 0 {name=l116 lab=rb}
C {lab_pin.sym} 280 630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l118 lab=vss}
T {0.5/0.45: holds the stack node at VSS while run is low} 290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l119 lab=r2a}
C {lab_pin.sym} 500 600 0 0 {name=l120 lab=s}
C {lab_pin.sym} 540 570 0 1 {name=l121 lab=vddh}
C {lab_pin.sym} 540 600 0 1 {name=l122 lab=vddh}
T {2/0.4: pull-ups, fst2 at output} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MP13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l123 lab=r2a}
C {lab_pin.sym} 760 600 0 0 {name=l124 lab=r}
C {lab_pin.sym} 800 570 0 1 {name=l125 lab=vddh}
C {lab_pin.sym} 800 600 0 1 {name=l126 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MP14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l127 lab=ors2}
C {lab_pin.sym} 1020 600 0 0 {name=l128 lab=fst2}
C {lab_pin.sym} 1060 570 0 1 {name=l129 lab=r2a}
C {lab_pin.sym} 1060 600 0 1 {name=l130 lab=vddh}
