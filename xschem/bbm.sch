v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bbm.sch    Break-before-make gating of ST and RS
------------------------------------------------------------} -400 -920 0 0 0.3 0.3 {}
T {Each output closes its switch only after the driven gates of the conflicting
switches have fallen below the hv NMOS threshold.} -400 -800 0 0 0.25 0.25 {}
T {path 1} 0 -700 0 0 0.35 0.35 {}
T {path 2} 1500 -700 0 0 0.35 0.35 {}
T {ost1 = !(r (s + frs1) + fst2)} 0 -600 0 0 0.25 0.25 {}
T {ors1 = !(r (sb + fst1))} 800 -600 0 0 0.25 0.25 {}
T {ost2 = !(sb + rb + fst1 + frs2)} 1500 -600 0 0 0.25 0.25 {}
T {ors2 = !(s r + fst2)} 2700 -600 0 0 0.25 0.25 {}
T {2/0.4: pull-ups,
fst2 at output} 140 -420 0 0 0.2 0.2 {}
T {1/0.45: logic stack} 250 255 0 0 0.2 0.2 {}
T {2/0.45: fast
pull-down on fst2} 560 160 0 0 0.2 0.2 {}
T {2/0.4: run low
closes RS1 at once} 940 -330 0 0 0.2 0.2 {}
T {1/0.45: logic stack} 1050 255 0 0 0.2 0.2 {}
T {3/0.4: stack of four,
late inputs at output} 2000 -320 0 0 0.2 0.2 {}
T {1/0.45: logic
stack} 1600 170 0 0 0.2 0.2 {}
T {2/0.45: ost2 rises only
below 0.15 V on fst1} 2055 170 0 0 0.2 0.2 {}
T {0.5/0.45: holds r2n at
VSS while run is low} 2730 40 0 0 0.2 0.2 {}
T {2/0.4: pull-ups,
fst2 at output} 2840 -420 0 0 0.2 0.2 {}
T {2/0.45: fast
pull-down on fst2} 3220 160 0 0 0.2 0.2 {}
T {1/0.45: logic stack} 3030 255 0 0 0.2 0.2 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=sb}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=r}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=rb}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=fst1}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=fst2}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=frs1}
C {ipin.sym} -400 -100 0 0 {name=p8 lab=frs2}
C {opin.sym} 3560 -140 0 0 {name=p9 lab=ost1}
C {opin.sym} 3560 -100 0 0 {name=p10 lab=ost2}
C {opin.sym} 3560 -60 0 0 {name=p11 lab=ors1}
C {opin.sym} 3560 -20 0 0 {name=p12 lab=ors2}
C {iopin.sym} -400 -500 0 1 {name=p13 lab=vddh}
C {iopin.sym} -400 300 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 1 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -300 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -300 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -200 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -100 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 1 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 100 0 1 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 100 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -400 0 0 {name=MP5 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -300 0 0 {name=MP6 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -200 0 0 {name=MP7 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -100 0 0 {name=MP8 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 1 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MP9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -200 0 0 {name=MP10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -100 0 0 {name=MP11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 100 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 100 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 200 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 200 0 0 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -200 0 0 {name=MP12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -200 0 0 {name=MP13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -100 0 0 {name=MP14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -380 0 1 {name=l1 lab=s}
C {lab_pin.sym} -340 -340 0 1 {name=l2 lab=sb}
C {lab_pin.sym} -340 -300 0 1 {name=l3 lab=r}
C {lab_pin.sym} -340 -260 0 1 {name=l4 lab=rb}
C {lab_pin.sym} -340 -220 0 1 {name=l5 lab=fst1}
C {lab_pin.sym} -340 -180 0 1 {name=l6 lab=fst2}
C {lab_pin.sym} -340 -140 0 1 {name=l7 lab=frs1}
C {lab_pin.sym} -340 -100 0 1 {name=l8 lab=frs2}
C {lab_pin.sym} 3500 -140 0 0 {name=l9 lab=ost1}
C {lab_pin.sym} 3500 -100 0 0 {name=l10 lab=ost2}
C {lab_pin.sym} 3500 -60 0 0 {name=l11 lab=ors1}
C {lab_pin.sym} 3500 -20 0 0 {name=l12 lab=ors2}
C {lab_pin.sym} 20 -300 0 0 {name=l13 lab=s}
C {lab_pin.sym} 20 -200 0 0 {name=l14 lab=frs1}
C {lab_pin.sym} 220 -300 0 0 {name=l15 lab=r}
C {lab_pin.sym} 440 -100 0 0 {name=l16 lab=fst2}
C {lab_wire.sym} 80 -250 0 0 {name=l17 lab=o1b}
C {lab_wire.sym} 390 -150 0 0 {name=l18 lab=o1a}
C {lab_pin.sym} 140 100 0 1 {name=l19 lab=s}
C {lab_pin.sym} 260 100 0 0 {name=l20 lab=frs1}
C {lab_pin.sym} 140 200 0 0 {name=l21 lab=r}
C {lab_pin.sym} 440 100 0 0 {name=l22 lab=fst2}
C {lab_wire.sym} 260 150 0 0 {name=l23 lab=o1n}
C {lab_pin.sym} 600 50 0 1 {name=l24 lab=ost1}
C {lab_pin.sym} 820 -200 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 820 -100 0 0 {name=l26 lab=fst1}
C {lab_pin.sym} 1060 -100 0 0 {name=l27 lab=r}
C {lab_wire.sym} 880 -150 0 0 {name=l28 lab=r1a}
C {lab_pin.sym} 940 100 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 1060 100 0 0 {name=l30 lab=fst1}
C {lab_pin.sym} 940 200 0 0 {name=l31 lab=r}
C {lab_wire.sym} 1060 150 0 0 {name=l32 lab=r1n}
C {lab_pin.sym} 1240 50 0 1 {name=l33 lab=ors1}
C {lab_pin.sym} 1640 100 0 1 {name=l34 lab=sb}
C {lab_pin.sym} 1760 100 0 0 {name=l35 lab=rb}
C {lab_pin.sym} 2100 100 0 1 {name=l36 lab=fst1}
C {lab_pin.sym} 2220 100 0 0 {name=l37 lab=frs2}
C {lab_pin.sym} 2220 -400 0 0 {name=l38 lab=rb}
C {lab_pin.sym} 2220 -300 0 0 {name=l39 lab=sb}
C {lab_pin.sym} 2220 -200 0 0 {name=l40 lab=frs2}
C {lab_pin.sym} 2220 -100 0 0 {name=l41 lab=fst1}
C {lab_wire.sym} 2280 -350 0 0 {name=l42 lab=o2a}
C {lab_wire.sym} 2280 -250 0 0 {name=l43 lab=o2b}
C {lab_wire.sym} 2280 -150 0 0 {name=l44 lab=o2c}
C {lab_pin.sym} 2400 50 0 1 {name=l45 lab=ost2}
C {lab_pin.sym} 2720 -200 0 0 {name=l46 lab=s}
C {lab_pin.sym} 2920 -200 0 0 {name=l47 lab=r}
C {lab_pin.sym} 3100 -100 0 0 {name=l48 lab=fst2}
C {lab_wire.sym} 3080 -150 0 0 {name=l49 lab=r2a}
C {lab_pin.sym} 2920 100 0 0 {name=l50 lab=s}
C {lab_pin.sym} 2920 200 0 0 {name=l51 lab=r}
C {lab_pin.sym} 2720 200 0 0 {name=l52 lab=rb}
C {lab_pin.sym} 3100 100 0 0 {name=l53 lab=fst2}
C {lab_wire.sym} 2880 150 0 0 {name=l54 lab=r2n}
C {lab_pin.sym} 3280 50 0 1 {name=l55 lab=ors2}
N -400 -380 -340 -380 {lab=s}
N -400 -340 -340 -340 {lab=sb}
N -400 -300 -340 -300 {lab=r}
N -400 -260 -340 -260 {lab=rb}
N -400 -220 -340 -220 {lab=fst1}
N -400 -180 -340 -180 {lab=fst2}
N -400 -140 -340 -140 {lab=frs1}
N -400 -100 -340 -100 {lab=frs2}
N 3500 -140 3560 -140 {lab=ost1}
N 3500 -100 3560 -100 {lab=ost2}
N 3500 -60 3560 -60 {lab=ors1}
N 3500 -20 3560 -20 {lab=ors2}
N -400 -500 80 -500 {lab=vddh}
N 80 -500 120 -500 {lab=vddh}
N 120 -500 280 -500 {lab=vddh}
N 280 -500 320 -500 {lab=vddh}
N 320 -500 540 -500 {lab=vddh}
N 540 -500 880 -500 {lab=vddh}
N 880 -500 920 -500 {lab=vddh}
N 920 -500 1120 -500 {lab=vddh}
N 1120 -500 1160 -500 {lab=vddh}
N 1160 -500 2280 -500 {lab=vddh}
N 2280 -500 2320 -500 {lab=vddh}
N 2320 -500 2780 -500 {lab=vddh}
N 2780 -500 2820 -500 {lab=vddh}
N 2820 -500 2980 -500 {lab=vddh}
N 2980 -500 3020 -500 {lab=vddh}
N 3020 -500 3200 -500 {lab=vddh}
N -400 300 40 300 {lab=vss}
N 40 300 200 300 {lab=vss}
N 200 300 240 300 {lab=vss}
N 240 300 360 300 {lab=vss}
N 360 300 500 300 {lab=vss}
N 500 300 540 300 {lab=vss}
N 540 300 840 300 {lab=vss}
N 840 300 1000 300 {lab=vss}
N 1000 300 1040 300 {lab=vss}
N 1040 300 1160 300 {lab=vss}
N 1160 300 1540 300 {lab=vss}
N 1540 300 1580 300 {lab=vss}
N 1580 300 1820 300 {lab=vss}
N 1820 300 1860 300 {lab=vss}
N 1860 300 2000 300 {lab=vss}
N 2000 300 2040 300 {lab=vss}
N 2040 300 2280 300 {lab=vss}
N 2280 300 2320 300 {lab=vss}
N 2320 300 2780 300 {lab=vss}
N 2780 300 2820 300 {lab=vss}
N 2820 300 2980 300 {lab=vss}
N 2980 300 3020 300 {lab=vss}
N 3020 300 3160 300 {lab=vss}
N 3160 300 3200 300 {lab=vss}
N 80 -500 80 -330 {lab=vddh}
N 80 -300 120 -300 {lab=vddh}
N 80 -200 120 -200 {lab=vddh}
N 120 -200 120 -300 {lab=vddh}
N 120 -300 120 -500 {lab=vddh}
N 40 -300 20 -300 {lab=s}
N 40 -200 20 -200 {lab=frs1}
N 80 -270 80 -250 {lab=o1b}
N 80 -250 80 -230 {lab=o1b}
N 80 -170 80 -150 {lab=o1a}
N 80 -150 280 -150 {lab=o1a}
N 280 -270 280 -150 {lab=o1a}
N 280 -150 390 -150 {lab=o1a}
N 390 -150 500 -150 {lab=o1a}
N 500 -150 500 -130 {lab=o1a}
N 280 -500 280 -330 {lab=vddh}
N 280 -300 320 -300 {lab=vddh}
N 320 -300 320 -500 {lab=vddh}
N 240 -300 220 -300 {lab=r}
N 500 -100 540 -100 {lab=vddh}
N 540 -100 540 -500 {lab=vddh}
N 460 -100 440 -100 {lab=fst2}
N 500 -70 500 50 {lab=ost1}
N 80 70 80 50 {lab=ost1}
N 80 50 320 50 {lab=ost1}
N 320 70 320 50 {lab=ost1}
N 320 50 500 50 {lab=ost1}
N 500 50 500 70 {lab=ost1}
N 500 50 600 50 {lab=ost1}
N 120 100 140 100 {lab=s}
N 80 100 40 100 {lab=vss}
N 40 100 40 300 {lab=vss}
N 280 100 260 100 {lab=frs1}
N 320 100 360 100 {lab=vss}
N 360 100 360 300 {lab=vss}
N 80 130 80 150 {lab=o1n}
N 80 150 200 150 {lab=o1n}
N 200 150 260 150 {lab=o1n}
N 260 150 320 150 {lab=o1n}
N 320 130 320 150 {lab=o1n}
N 200 150 200 170 {lab=o1n}
N 160 200 140 200 {lab=r}
N 200 200 240 200 {lab=vss}
N 240 200 240 300 {lab=vss}
N 200 230 200 300 {lab=vss}
N 460 100 440 100 {lab=fst2}
N 500 100 540 100 {lab=vss}
N 540 100 540 300 {lab=vss}
N 500 130 500 300 {lab=vss}
N 880 -500 880 -230 {lab=vddh}
N 880 -200 920 -200 {lab=vddh}
N 880 -100 920 -100 {lab=vddh}
N 920 -100 920 -200 {lab=vddh}
N 920 -200 920 -500 {lab=vddh}
N 880 -170 880 -150 {lab=r1a}
N 880 -150 880 -130 {lab=r1a}
N 840 -200 820 -200 {lab=sb}
N 840 -100 820 -100 {lab=fst1}
N 880 -70 880 50 {lab=ors1}
N 1120 -500 1120 -130 {lab=vddh}
N 1120 -100 1160 -100 {lab=vddh}
N 1160 -100 1160 -500 {lab=vddh}
N 1080 -100 1060 -100 {lab=r}
N 1120 -70 1120 50 {lab=ors1}
N 880 70 880 50 {lab=ors1}
N 880 50 1120 50 {lab=ors1}
N 1120 70 1120 50 {lab=ors1}
N 1120 50 1240 50 {lab=ors1}
N 920 100 940 100 {lab=sb}
N 880 100 840 100 {lab=vss}
N 840 100 840 300 {lab=vss}
N 1080 100 1060 100 {lab=fst1}
N 1120 100 1160 100 {lab=vss}
N 1160 100 1160 300 {lab=vss}
N 880 130 880 150 {lab=r1n}
N 880 150 1000 150 {lab=r1n}
N 1000 150 1060 150 {lab=r1n}
N 1060 150 1120 150 {lab=r1n}
N 1120 130 1120 150 {lab=r1n}
N 1000 150 1000 170 {lab=r1n}
N 960 200 940 200 {lab=r}
N 1000 200 1040 200 {lab=vss}
N 1040 200 1040 300 {lab=vss}
N 1000 230 1000 300 {lab=vss}
N 1620 100 1640 100 {lab=sb}
N 1580 100 1540 100 {lab=vss}
N 1540 100 1540 300 {lab=vss}
N 1580 130 1580 300 {lab=vss}
N 1780 100 1760 100 {lab=rb}
N 1820 100 1860 100 {lab=vss}
N 1860 100 1860 300 {lab=vss}
N 1820 130 1820 300 {lab=vss}
N 2080 100 2100 100 {lab=fst1}
N 2040 100 2000 100 {lab=vss}
N 2000 100 2000 300 {lab=vss}
N 2040 130 2040 300 {lab=vss}
N 2240 100 2220 100 {lab=frs2}
N 2280 100 2320 100 {lab=vss}
N 2320 100 2320 300 {lab=vss}
N 2280 130 2280 300 {lab=vss}
N 1580 70 1580 50 {lab=ost2}
N 1820 70 1820 50 {lab=ost2}
N 2040 70 2040 50 {lab=ost2}
N 2280 70 2280 50 {lab=ost2}
N 1580 50 1820 50 {lab=ost2}
N 1820 50 2040 50 {lab=ost2}
N 2040 50 2280 50 {lab=ost2}
N 2280 50 2400 50 {lab=ost2}
N 2280 -500 2280 -430 {lab=vddh}
N 2280 -370 2280 -350 {lab=o2a}
N 2280 -350 2280 -330 {lab=o2a}
N 2280 -270 2280 -250 {lab=o2b}
N 2280 -250 2280 -230 {lab=o2b}
N 2280 -170 2280 -150 {lab=o2c}
N 2280 -150 2280 -130 {lab=o2c}
N 2280 -70 2280 50 {lab=ost2}
N 2280 -400 2320 -400 {lab=vddh}
N 2280 -300 2320 -300 {lab=vddh}
N 2280 -200 2320 -200 {lab=vddh}
N 2280 -100 2320 -100 {lab=vddh}
N 2320 -100 2320 -200 {lab=vddh}
N 2320 -200 2320 -300 {lab=vddh}
N 2320 -300 2320 -400 {lab=vddh}
N 2320 -400 2320 -500 {lab=vddh}
N 2240 -400 2220 -400 {lab=rb}
N 2240 -300 2220 -300 {lab=sb}
N 2240 -200 2220 -200 {lab=frs2}
N 2240 -100 2220 -100 {lab=fst1}
N 2780 -500 2780 -230 {lab=vddh}
N 2780 -200 2820 -200 {lab=vddh}
N 2820 -200 2820 -500 {lab=vddh}
N 2740 -200 2720 -200 {lab=s}
N 2980 -500 2980 -230 {lab=vddh}
N 2980 -200 3020 -200 {lab=vddh}
N 3020 -200 3020 -500 {lab=vddh}
N 2940 -200 2920 -200 {lab=r}
N 2780 -170 2780 -150 {lab=r2a}
N 2980 -170 2980 -150 {lab=r2a}
N 2780 -150 2980 -150 {lab=r2a}
N 2980 -150 3080 -150 {lab=r2a}
N 3080 -150 3160 -150 {lab=r2a}
N 3160 -150 3160 -130 {lab=r2a}
N 3160 -100 3200 -100 {lab=vddh}
N 3200 -100 3200 -500 {lab=vddh}
N 3120 -100 3100 -100 {lab=fst2}
N 3160 -70 3160 50 {lab=ors2}
N 2980 70 2980 50 {lab=ors2}
N 2980 50 3160 50 {lab=ors2}
N 3160 50 3160 70 {lab=ors2}
N 3160 50 3280 50 {lab=ors2}
N 2940 100 2920 100 {lab=s}
N 2980 100 3020 100 {lab=vss}
N 3020 100 3020 200 {lab=vss}
N 3020 200 3020 300 {lab=vss}
N 2980 130 2980 150 {lab=r2n}
N 2980 150 2980 170 {lab=r2n}
N 2940 200 2920 200 {lab=r}
N 2980 200 3020 200 {lab=vss}
N 2980 230 2980 300 {lab=vss}
N 2780 170 2780 150 {lab=r2n}
N 2780 150 2880 150 {lab=r2n}
N 2880 150 2980 150 {lab=r2n}
N 2740 200 2720 200 {lab=rb}
N 2780 200 2820 200 {lab=vss}
N 2820 200 2820 300 {lab=vss}
N 2780 230 2780 300 {lab=vss}
N 3120 100 3100 100 {lab=fst2}
N 3160 100 3200 100 {lab=vss}
N 3200 100 3200 300 {lab=vss}
N 3160 130 3160 300 {lab=vss}
