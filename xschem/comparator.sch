v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -320 0 0 0.4 0.4 {}
T {comparator.sch    Continuous-time comparator with regenerative load} -400 -290 0 0 0.4 0.4 {}
T {------------------------------------------------------------} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=inm}
C {opin.sym} -400 -100 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -120 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 -90 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 500 -120 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 -90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -120 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -120 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 -90 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 -120 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2/0.5: takes the 10 uA reference} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -120 0 0 {name=MBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -120 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1380 -90 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 -120 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {stops the mirror in sleep} 1420 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=MT l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 170 0 0 {name=l19 sig_type=std_logic lab=cs}
C {lab_pin.sym} 120 140 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {6 x MB: 60 uA tail} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 0 {name=l21 sig_type=std_logic lab=cs}
C {lab_pin.sym} 500 140 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 170 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 140 0 0 {name=l24 sig_type=std_logic lab=cs}
T {10/0.5: 1 mV offset sigma} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 140 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=l25 sig_type=std_logic lab=cs}
C {lab_pin.sym} 920 140 0 0 {name=l26 sig_type=std_logic lab=inm}
C {lab_pin.sym} 960 170 0 0 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 140 0 0 {name=l28 sig_type=std_logic lab=cs}
T {10/0.5: 1 mV offset sigma} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 110 0 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1340 140 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 140 0 0 {name=l32 sig_type=std_logic lab=vss}
T {diode load} 1420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 400 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 120 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {diode load} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M5 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 540 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {half of M3: gain 2, no hysteresis} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=M6 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 400 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {half of M4: gain 2, no hysteresis} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1340 400 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1380 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 660 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 690 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 660 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M7 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l53 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 660 0 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {mirrors M3} 580 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 660 0 0 {name=M8 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 660 0 0 {name=l58 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mirrors M4} 1000 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 660 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 630 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 660 0 0 {name=l62 sig_type=std_logic lab=e}
C {lab_pin.sym} 1380 690 0 0 {name=l63 sig_type=std_logic lab=e}
C {lab_pin.sym} 1380 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 920 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 890 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 920 0 0 {name=l66 sig_type=std_logic lab=e}
C {lab_pin.sym} 120 950 0 0 {name=l67 sig_type=std_logic lab=o2}
C {lab_pin.sym} 120 920 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=MU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 920 0 0 {name=l70 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 950 0 0 {name=l71 sig_type=std_logic lab=o2}
C {lab_pin.sym} 540 920 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 920 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 890 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 920 0 0 {name=l74 sig_type=std_logic lab=o2}
C {lab_pin.sym} 960 950 0 0 {name=l75 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 920 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {replica of M9 and M7: trips at o2 = e} 1000 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 920 0 0 {name=M12 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 890 0 0 {name=l77 sig_type=std_logic lab=f}
C {lab_pin.sym} 1340 920 0 0 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 950 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 920 0 0 {name=l80 sig_type=std_logic lab=vss}
T {replica of M7} 1420 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1180 0 0 {name=MZF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 0 {name=l81 sig_type=std_logic lab=f}
C {lab_pin.sym} 80 1180 0 0 {name=l82 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 1210 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1180 0 0 {name=l84 sig_type=std_logic lab=vss}
T {output low in sleep} 160 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1180 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1180 0 0 {name=l86 sig_type=std_logic lab=f}
C {lab_pin.sym} 540 1210 0 0 {name=l87 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 1180 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {trips low, so the slow rise of f counts less} 580 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1180 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1150 0 0 {name=l89 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 1180 0 0 {name=l90 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 1210 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1180 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1180 0 0 {name=MPO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1180 0 0 {name=l94 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 1210 0 0 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 1180 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {fast rise into the toggle input and wire} 1420 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1440 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1410 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 1440 0 0 {name=l98 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 1470 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
