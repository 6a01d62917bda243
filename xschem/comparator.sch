v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch    Continuous-time comparator with regenerative load
------------------------------------------------------------} -800 -680 0 0 0.3 0.3 {}
T {sleep holds d1, d2 and o2 low, which sets f high and out low} -800 -560 0 0 0.25 0.25 {}
T {stops the mirror
in sleep} -700 -400 0 0 0.2 0.2 {}
T {2/0.5: takes the 10 uA reference} -330 -400 0 0 0.2 0.2 {}
T {10 x MB: 100 uA tail} 60 -400 0 0 0.2 0.2 {}
T {10/0.5 in two fingers:
pair alone 1.4 mV sigma} -220 -100 0 0 0.2 0.2 {}
T {matched to M1} 130 -100 0 0 0.2 0.2 {}
T {2/0.5 diode load:
four times the area for offset} -370 320 0 0 0.2 0.2 {}
T {half of M3: gain 2,
no hysteresis} -150 320 0 0 0.2 0.2 {}
T {half of M4: gain 2,
no hysteresis} 40 320 0 0 0.2 0.2 {}
T {2/0.5 diode load:
four times the area for offset} 200 320 0 0 0.2 0.2 {}
T {1.2 x M4: idle while
inp is below inm} 780 320 0 0 0.2 0.2 {}
T {1.2 x M3} 1040 320 0 0 0.2 0.2 {}
T {half of M10: replica stage,
trips at o2 = e} 1300 -400 0 0 0.2 0.2 {}
T {half of M7} 1460 320 0 0 0.2 0.2 {}
T {1.5/0.13: sharp rise into
the toggle input and wire} 1740 -200 0 0 0.2 0.2 {}
T {0.4/0.13: release edge only,
light load on f} 1620 320 0 0 0.2 0.2 {}
T {sleep dummies: take back the charge that MZ1, MZ2
and MZO leave on d1, d2 and o2 when PD falls} -460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 460 0 0 {name=MZ1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 460 0 0 {name=ld1 lab=pdb}
C {lab_pin.sym} -440 430 0 1 {name=ld2 lab=d1}
C {lab_pin.sym} -440 460 0 1 {name=ld3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 460 0 0 {name=MZ2D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 460 0 0 {name=ld4 lab=pdb}
C {lab_pin.sym} -140 430 0 1 {name=ld5 lab=d2}
C {lab_pin.sym} -140 460 0 1 {name=ld6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 460 0 0 {name=MZOD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 460 0 0 {name=ld7 lab=pdb}
C {lab_pin.sym} 160 430 0 1 {name=ld8 lab=o2}
C {lab_pin.sym} 160 460 0 1 {name=ld9 lab=vss}
C {ipin.sym} -800 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -100 0 0 {name=p2 lab=inm}
C {opin.sym} 1840 0 0 0 {name=p3 lab=out}
C {iopin.sym} -800 -260 0 1 {name=p4 lab=ibias}
C {ipin.sym} -800 100 0 0 {name=p5 lab=pd}
C {iopin.sym} -800 -420 0 1 {name=p6 lab=vdd}
C {iopin.sym} -800 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -320 0 1 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -320 0 0 {name=MBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -160 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -160 0 1 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 1 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 100 0 1 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 100 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 1 {name=MZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 1 {name=M7 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=M8 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 1 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -160 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 1 {name=MZO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M12 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=MPO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 60 0 0 {name=MNO l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -100 0 1 {name=l1 lab=inm}
C {lab_pin.sym} -640 -320 0 0 {name=l2 lab=pdb}
C {lab_wire.sym} 0 -250 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 320 -160 0 1 {name=l4 lab=inm}
C {lab_wire.sym} -240 -60 0 0 {name=l5 lab=d1}
C {lab_wire.sym} 240 -60 0 1 {name=l6 lab=d2}
C {lab_wire.sym} 520 100 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=pdb}
C {lab_wire.sym} 840 -20 0 0 {name=l9 lab=e}
C {lab_pin.sym} 900 100 0 1 {name=l10 lab=d2}
C {lab_pin.sym} 1020 100 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 1360 100 0 1 {name=l12 lab=pd}
C {lab_wire.sym} 1240 -100 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 1460 100 0 0 {name=l14 lab=d2}
C {lab_wire.sym} 1580 0 0 0 {name=l15 lab=f}
N -800 -420 -560 -420 {lab=vdd}
N -560 -420 -460 -420 {lab=vdd}
N -460 -420 -360 -420 {lab=vdd}
N -360 -420 0 -420 {lab=vdd}
N 0 -420 40 -420 {lab=vdd}
N 40 -420 600 -420 {lab=vdd}
N 600 -420 640 -420 {lab=vdd}
N 640 -420 800 -420 {lab=vdd}
N 800 -420 840 -420 {lab=vdd}
N 840 -420 1080 -420 {lab=vdd}
N 1080 -420 1120 -420 {lab=vdd}
N 1120 -420 1520 -420 {lab=vdd}
N 1520 -420 1560 -420 {lab=vdd}
N 1560 -420 1680 -420 {lab=vdd}
N 1680 -420 1720 -420 {lab=vdd}
N -800 300 -440 300 {lab=vss}
N -440 300 -400 300 {lab=vss}
N -400 300 -280 300 {lab=vss}
N -280 300 -240 300 {lab=vss}
N -240 300 -140 300 {lab=vss}
N -140 300 -100 300 {lab=vss}
N -100 300 100 300 {lab=vss}
N 100 300 140 300 {lab=vss}
N 140 300 240 300 {lab=vss}
N 240 300 280 300 {lab=vss}
N 280 300 400 300 {lab=vss}
N 400 300 440 300 {lab=vss}
N 440 300 600 300 {lab=vss}
N 600 300 640 300 {lab=vss}
N 640 300 800 300 {lab=vss}
N 800 300 840 300 {lab=vss}
N 840 300 1080 300 {lab=vss}
N 1080 300 1180 300 {lab=vss}
N 1180 300 1280 300 {lab=vss}
N 1280 300 1520 300 {lab=vss}
N 1520 300 1560 300 {lab=vss}
N 1560 300 1680 300 {lab=vss}
N 1680 300 1720 300 {lab=vss}
N -800 -260 -560 -260 {lab=ibias}
N -560 -290 -560 -260 {lab=ibias}
N -560 -260 -360 -260 {lab=ibias}
N -360 -290 -360 -260 {lab=ibias}
N -280 -260 -360 -260 {lab=ibias}
N -280 -320 -280 -260 {lab=ibias}
N -320 -320 -280 -320 {lab=ibias}
N -280 -320 -40 -320 {lab=ibias}
N -560 -350 -560 -420 {lab=vdd}
N -360 -350 -360 -420 {lab=vdd}
N -560 -320 -460 -320 {lab=vdd}
N -360 -320 -460 -320 {lab=vdd}
N -460 -320 -460 -420 {lab=vdd}
N -600 -320 -640 -320 {lab=pdb}
N 0 -350 0 -420 {lab=vdd}
N 0 -320 40 -320 {lab=vdd}
N 40 -320 40 -420 {lab=vdd}
N 0 -290 0 -250 {lab=cs}
N 0 -250 0 -220 {lab=cs}
N -240 -220 -200 -220 {lab=cs}
N -200 -220 0 -220 {lab=cs}
N 0 -220 200 -220 {lab=cs}
N 200 -220 240 -220 {lab=cs}
N -240 -190 -240 -220 {lab=cs}
N 240 -190 240 -220 {lab=cs}
N -240 -160 -200 -160 {lab=cs}
N -200 -160 -200 -220 {lab=cs}
N 240 -160 200 -160 {lab=cs}
N 200 -160 200 -220 {lab=cs}
N -800 -160 -280 -160 {lab=inp}
N -800 -100 -740 -100 {lab=inm}
N 280 -160 320 -160 {lab=inm}
N -240 -130 -240 -60 {lab=d1}
N -240 -60 -240 0 {lab=d1}
N -240 0 -240 50 {lab=d1}
N -240 50 -240 70 {lab=d1}
N 240 -130 240 -60 {lab=d2}
N 240 -60 240 0 {lab=d2}
N 240 0 240 50 {lab=d2}
N 240 50 240 70 {lab=d2}
N -440 70 -440 0 {lab=d1}
N -440 0 -240 0 {lab=d1}
N -440 130 -440 300 {lab=vss}
N -440 100 -400 100 {lab=vss}
N -400 100 -400 300 {lab=vss}
N -800 100 -480 100 {lab=pd}
N -240 130 -240 300 {lab=vss}
N -240 100 -280 100 {lab=vss}
N -280 100 -280 300 {lab=vss}
N -200 100 -200 50 {lab=d1}
N -240 50 -200 50 {lab=d1}
N -200 50 -100 50 {lab=d1}
N -100 70 -100 50 {lab=d1}
N -100 50 -100 30 {lab=d1}
N -100 130 -100 300 {lab=vss}
N -100 100 -140 100 {lab=vss}
N -140 100 -140 300 {lab=vss}
N 100 70 100 50 {lab=d2}
N 100 50 100 10 {lab=d2}
N 100 130 100 300 {lab=vss}
N 100 100 140 100 {lab=vss}
N 140 100 140 300 {lab=vss}
N 240 130 240 300 {lab=vss}
N 240 100 280 100 {lab=vss}
N 280 100 280 300 {lab=vss}
N 200 100 200 50 {lab=d2}
N 240 50 200 50 {lab=d2}
N 200 50 100 50 {lab=d2}
N -60 100 -60 10 {lab=d2}
N -60 10 100 10 {lab=d2}
N 60 100 60 30 {lab=d1}
N 60 30 -100 30 {lab=d1}
N 440 70 440 0 {lab=d2}
N 440 0 240 0 {lab=d2}
N 440 130 440 300 {lab=vss}
N 440 100 400 100 {lab=vss}
N 400 100 400 300 {lab=vss}
N 480 100 520 100 {lab=pd}
N 520 100 560 100 {lab=pd}
N 560 -60 560 60 {lab=pd}
N 560 60 560 100 {lab=pd}
N 600 -90 600 -420 {lab=vdd}
N 600 -60 640 -60 {lab=vdd}
N 640 -60 640 -420 {lab=vdd}
N 600 90 600 300 {lab=vss}
N 600 60 640 60 {lab=vss}
N 640 60 640 300 {lab=vss}
N 600 -30 600 0 {lab=pdb}
N 600 0 600 30 {lab=pdb}
N 600 0 680 0 {lab=pdb}
N 840 -190 840 -420 {lab=vdd}
N 840 -160 800 -160 {lab=vdd}
N 800 -160 800 -420 {lab=vdd}
N 880 -160 920 -160 {lab=e}
N 920 -160 1040 -160 {lab=e}
N 920 -160 920 -100 {lab=e}
N 920 -100 840 -100 {lab=e}
N 840 -130 840 -100 {lab=e}
N 840 -100 840 -20 {lab=e}
N 840 -20 840 70 {lab=e}
N 840 130 840 300 {lab=vss}
N 840 100 800 100 {lab=vss}
N 800 100 800 300 {lab=vss}
N 880 100 900 100 {lab=d2}
N 1080 -190 1080 -420 {lab=vdd}
N 1080 -160 1120 -160 {lab=vdd}
N 1120 -160 1120 -420 {lab=vdd}
N 1080 -130 1080 -100 {lab=o2}
N 1080 -100 1080 50 {lab=o2}
N 1080 50 1080 70 {lab=o2}
N 1080 130 1080 300 {lab=vss}
N 1080 100 1180 100 {lab=vss}
N 1040 100 1020 100 {lab=d1}
N 1280 70 1280 50 {lab=o2}
N 1280 50 1080 50 {lab=o2}
N 1280 130 1280 300 {lab=vss}
N 1280 100 1180 100 {lab=vss}
N 1180 100 1180 300 {lab=vss}
N 1320 100 1360 100 {lab=pd}
N 1080 -100 1240 -100 {lab=o2}
N 1240 -100 1440 -100 {lab=o2}
N 1440 -100 1440 -160 {lab=o2}
N 1440 -160 1480 -160 {lab=o2}
N 1520 -190 1520 -420 {lab=vdd}
N 1520 -160 1560 -160 {lab=vdd}
N 1560 -160 1560 -420 {lab=vdd}
N 1520 -130 1520 0 {lab=f}
N 1520 0 1520 70 {lab=f}
N 1520 0 1580 0 {lab=f}
N 1580 0 1640 0 {lab=f}
N 1520 130 1520 300 {lab=vss}
N 1520 100 1560 100 {lab=vss}
N 1560 100 1560 300 {lab=vss}
N 1480 100 1460 100 {lab=d2}
N 1640 -60 1640 0 {lab=f}
N 1640 0 1640 60 {lab=f}
N 1680 -90 1680 -420 {lab=vdd}
N 1680 -60 1720 -60 {lab=vdd}
N 1720 -60 1720 -420 {lab=vdd}
N 1680 90 1680 300 {lab=vss}
N 1680 60 1720 60 {lab=vss}
N 1720 60 1720 300 {lab=vss}
N 1680 -30 1680 0 {lab=out}
N 1680 0 1680 30 {lab=out}
N 1680 0 1840 0 {lab=out}
N -440 430 -400 430 {lab=d1}
N -400 430 -400 490 {lab=d1}
N -400 490 -440 490 {lab=d1}
N -140 430 -100 430 {lab=d2}
N -100 430 -100 490 {lab=d2}
N -100 490 -140 490 {lab=d2}
N 160 430 200 430 {lab=o2}
N 200 430 200 490 {lab=o2}
N 200 490 160 490 {lab=o2}
