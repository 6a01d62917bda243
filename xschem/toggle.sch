v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
toggle.sch    Path-swap state latch and packet pulse
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
T {state is set by cmp1 and cleared by cmp2 or by run low} -420 -250 0 0 0.25 0.25 {}
T {runb holds pkt low before state falls, so a run-low reset gives no pkt} -420 -220 0 0 0.25 0.25 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=cmp1}
C {ipin.sym} -360 -120 0 0 {name=p2 lab=cmp2}
C {ipin.sym} -360 -80 0 0 {name=p3 lab=run}
C {opin.sym} -360 -40 0 0 {name=p4 lab=state}
C {opin.sym} -360 0 0 0 {name=p5 lab=stateb}
C {opin.sym} -360 40 0 0 {name=p6 lab=pkt}
C {iopin.sym} -360 80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -360 120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=runb}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=run}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {0.6/0.13: runb, light load} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=runb}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=run}
C {lab_pin.sym} 280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=stateb}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=cmp1}
C {lab_pin.sym} 540 30 0 1 {name=l19 lab=set1}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=vss}
T {1.5/0.13: set stack, 0.2 ns at ss} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=set1}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=run}
C {lab_pin.sym} 800 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=stateb}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=state}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=vss}
T {0.3/0.13: hold only, low leakage} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=setp}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=cmp1}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=vdd}
T {1/0.13: stateb rise, off the loop path} 1330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l33 lab=setp}
C {lab_pin.sym} 1540 0 0 0 {name=l34 lab=run}
C {lab_pin.sym} 1580 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l37 lab=stateb}
C {lab_pin.sym} 1800 0 0 0 {name=l38 lab=state}
C {lab_pin.sym} 1840 -30 0 1 {name=l39 lab=setp}
C {lab_pin.sym} 1840 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=state}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=cmp2}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vss}
T {0.8/0.13: reset by cmp2} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l45 lab=state}
C {lab_pin.sym} 240 200 0 0 {name=l46 lab=runb}
C {lab_pin.sym} 280 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l48 lab=vss}
T {0.3/0.13: run-low clear, slow is fine} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l49 lab=state}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=stateb}
C {lab_pin.sym} 540 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l53 lab=rst1}
C {lab_pin.sym} 760 200 0 0 {name=l54 lab=runb}
C {lab_pin.sym} 800 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l56 lab=vdd}
T {2.5/0.13: stack of three, stateb at output} 810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l57 lab=rst2}
C {lab_pin.sym} 1020 200 0 0 {name=l58 lab=cmp2}
C {lab_pin.sym} 1060 170 0 1 {name=l59 lab=rst1}
C {lab_pin.sym} 1060 200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=state}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=stateb}
C {lab_pin.sym} 1320 170 0 1 {name=l63 lab=rst2}
C {lab_pin.sym} 1320 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l65 lab=drive}
C {lab_pin.sym} 1540 200 0 0 {name=l66 lab=state}
C {lab_pin.sym} 1580 170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l68 lab=vdd}
T {0.5/0.13: drives the RC} 1590 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l69 lab=drive}
C {lab_pin.sym} 1800 200 0 0 {name=l70 lab=state}
C {lab_pin.sym} 1840 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1840 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l73 lab=drive}
C {lab_pin.sym} 0 430 0 1 {name=l74 lab=rc}
T {rppd 0.5/30 um: pkt width 2.1 to 4 ns} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 260 370 0 1 {name=l75 lab=rc}
C {lab_pin.sym} 260 430 0 1 {name=l76 lab=vss}
T {10 x 10 um: 0.15 pF} 290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l77 lab=delay}
C {lab_pin.sym} 500 400 0 0 {name=l78 lab=rc}
C {lab_pin.sym} 540 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l80 lab=vdd}
T {1/0.5 over 0.15/0.5: mid-rail threshold, slow edge} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l81 lab=delay}
C {lab_pin.sym} 760 400 0 0 {name=l82 lab=rc}
C {lab_pin.sym} 800 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l85 lab=delayb}
C {lab_pin.sym} 1020 400 0 0 {name=l86 lab=delay}
C {lab_pin.sym} 1060 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l88 lab=vdd}
T {0.6/0.13: delay complement} 1070 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l89 lab=delayb}
C {lab_pin.sym} 1280 400 0 0 {name=l90 lab=delay}
C {lab_pin.sym} 1320 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l93 lab=equal}
C {lab_pin.sym} 1540 400 0 0 {name=l94 lab=state}
C {lab_pin.sym} 1580 430 0 1 {name=l95 lab=xn1}
C {lab_pin.sym} 1580 400 0 1 {name=l96 lab=vss}
T {0.5/0.13: xnor of state and delay} 1590 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l97 lab=xn1}
C {lab_pin.sym} 1800 400 0 0 {name=l98 lab=delayb}
C {lab_pin.sym} 1840 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1840 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l101 lab=equal}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=stateb}
C {lab_pin.sym} 20 630 0 1 {name=l103 lab=xn2}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l105 lab=xn2}
C {lab_pin.sym} 240 600 0 0 {name=l106 lab=delay}
C {lab_pin.sym} 280 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l109 lab=xp}
C {lab_pin.sym} 500 600 0 0 {name=l110 lab=state}
C {lab_pin.sym} 540 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l112 lab=vdd}
T {0.8/0.13: xnor pull-up} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MP12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l113 lab=xp}
C {lab_pin.sym} 760 600 0 0 {name=l114 lab=delayb}
C {lab_pin.sym} 800 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MP13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l117 lab=equal}
C {lab_pin.sym} 1020 600 0 0 {name=l118 lab=stateb}
C {lab_pin.sym} 1060 570 0 1 {name=l119 lab=xp}
C {lab_pin.sym} 1060 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l121 lab=equal}
C {lab_pin.sym} 1280 600 0 0 {name=l122 lab=delay}
C {lab_pin.sym} 1320 570 0 1 {name=l123 lab=xp}
C {lab_pin.sym} 1320 600 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l125 lab=pkt}
C {lab_pin.sym} 1540 600 0 0 {name=l126 lab=equal}
C {lab_pin.sym} 1580 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l128 lab=vss}
T {0.5/0.13: pkt held low while run is low} 1590 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l129 lab=pkt}
C {lab_pin.sym} 1800 600 0 0 {name=l130 lab=runb}
C {lab_pin.sym} 1840 630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1840 600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l133 lab=pk1}
C {lab_pin.sym} -20 800 0 0 {name=l134 lab=runb}
C {lab_pin.sym} 20 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l136 lab=vdd}
T {1/0.13: drives the sequencer clock} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l137 lab=pkt}
C {lab_pin.sym} 240 800 0 0 {name=l138 lab=equal}
C {lab_pin.sym} 280 770 0 1 {name=l139 lab=pk1}
C {lab_pin.sym} 280 800 0 1 {name=l140 lab=vdd}
