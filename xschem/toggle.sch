v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
toggle.sch    Path-swap state latch and packet pulse
------------------------------------------------------------} -1040 -720 0 0 0.3 0.3 {}
T {state is set by cmp1 and cleared by cmp2 or by run low} -1040 -600 0 0 0.25 0.25 {}
T {runb holds pkt low before state falls, so a run-low reset gives no pkt} -1040 -570 0 0 0.25 0.25 {}
T {0.6/0.13: runb, light load} -820 -80 0 0 0.2 0.2 {}
T {1.5/0.13: set stack,
0.2 ns at ss} -780 140 0 0 0.2 0.2 {}
T {0.3/0.13: hold only, low leakage} -340 110 0 0 0.2 0.2 {}
T {0.15/0.13: set1 at vss while
run is low, loses to MP3 and MP4} -960 330 0 0 0.2 0.2 {}
T {1/0.13: stateb rise, off the loop path} -380 -360 0 0 0.2 0.2 {}
T {2.5/0.13: stack of three,
stateb next to the output} 140 -270 0 0 0.2 0.2 {}
T {0.3/0.13: run-low clear,
slow is fine} 290 150 0 0 0.2 0.2 {}
T {0.8/0.13: reset by cmp2} 410 230 0 0 0.2 0.2 {}
T {0.15/0.13: rst1 at vdd while
run is low, loses to MN6} 380 -400 0 0 0.2 0.2 {}
T {0.5/0.13: drives the RC} 560 -60 0 0 0.2 0.2 {}
T {rppd 0.5/44 um:
pkt width above 2.4 ns at ff} 920 150 0 0 0.2 0.2 {}
T {10 x 10 um:
0.15 pF} 1160 230 0 0 0.2 0.2 {}
T {1/0.5 over 0.15/0.5:
mid-rail threshold, slow edge} 1330 -130 0 0 0.2 0.2 {}
T {0.6/0.13: delay complement} 1570 -130 0 0 0.2 0.2 {}
T {0.8/0.13: xnor pull-up} 1900 -380 0 0 0.2 0.2 {}
T {0.5/0.13: xnor of
state and delay} 1935 140 0 0 0.2 0.2 {}
T {1/0.13: drives the
sequencer clock} 2420 -380 0 0 0.2 0.2 {}
T {0.5/0.13: pkt held low
while run is low} 2580 160 0 0 0.2 0.2 {}
C {ipin.sym} -1040 -200 0 0 {name=p1 lab=cmp1}
C {ipin.sym} -1040 -140 0 0 {name=p2 lab=cmp2}
C {ipin.sym} -1040 50 0 0 {name=p3 lab=run}
C {opin.sym} 2760 -160 0 0 {name=p4 lab=state}
C {opin.sym} 2760 -100 0 0 {name=p5 lab=stateb}
C {opin.sym} 2760 0 0 0 {name=p6 lab=pkt}
C {iopin.sym} -1040 -460 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1040 300 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -10 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 110 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 100 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 200 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 250 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 1 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -220 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 1 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -120 0 1 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 1 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -320 0 0 {name=MP5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MP17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -220 0 0 {name=MP6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -120 0 0 {name=MP7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -10 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 870 240 3 0 {name=R1 w=0.5u l=44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1080 270 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -10 0 0 {name=MP9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 110 0 0 {name=MN9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -10 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 110 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 100 0 1 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 1 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -220 0 1 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -220 0 0 {name=MP12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -120 0 1 {name=MP13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -120 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 100 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 100 0 1 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -220 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -120 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -200 0 1 {name=l1 lab=cmp1}
C {lab_pin.sym} -980 -140 0 1 {name=l2 lab=cmp2}
C {lab_pin.sym} -800 50 0 1 {name=l3 lab=runb}
C {lab_pin.sym} -680 100 0 0 {name=l4 lab=cmp1}
C {lab_pin.sym} -680 200 0 0 {name=l5 lab=run}
C {lab_pin.sym} -340 -220 0 1 {name=l6 lab=run}
C {lab_pin.sym} -200 -220 0 0 {name=l7 lab=cmp1}
C {lab_wire.sym} -600 150 0 0 {name=l8 lab=set1}
C {lab_wire.sym} -280 -170 0 0 {name=l9 lab=setp}
C {lab_wire.sym} -200 -20 0 0 {name=l10 lab=stateb}
C {lab_pin.sym} 20 -320 0 0 {name=l11 lab=runb}
C {lab_pin.sym} 20 -220 0 0 {name=l12 lab=cmp2}
C {lab_wire.sym} 80 -270 0 0 {name=l13 lab=rst1}
C {lab_wire.sym} 80 -170 0 0 {name=l14 lab=rst2}
C {lab_wire.sym} 410 50 0 0 {name=l15 lab=state}
C {lab_pin.sym} 340 100 0 1 {name=l16 lab=runb}
C {lab_pin.sym} 480 100 0 0 {name=l17 lab=cmp2}
C {lab_wire.sym} 770 50 0 0 {name=l18 lab=drive}
C {lab_wire.sym} 1160 200 0 0 {name=l19 lab=rc}
C {lab_wire.sym} 1400 50 0 0 {name=l20 lab=delay}
C {lab_wire.sym} 1580 50 0 0 {name=l21 lab=delayb}
C {lab_pin.sym} 1880 -220 0 1 {name=l22 lab=state}
C {lab_pin.sym} 2080 -220 0 0 {name=l23 lab=delayb}
C {lab_pin.sym} 1880 -120 0 1 {name=l24 lab=stateb}
C {lab_pin.sym} 2080 -120 0 0 {name=l25 lab=delay}
C {lab_wire.sym} 1980 -170 0 0 {name=l26 lab=xp}
C {lab_wire.sym} 1980 -20 0 0 {name=l27 lab=equal}
C {lab_wire.sym} 1820 150 0 0 {name=l28 lab=xn1}
C {lab_wire.sym} 2140 150 0 1 {name=l29 lab=xn2}
C {lab_pin.sym} 1740 100 0 0 {name=l30 lab=state}
C {lab_pin.sym} 2220 100 0 1 {name=l31 lab=stateb}
C {lab_pin.sym} 2220 200 0 1 {name=l32 lab=delay}
C {lab_wire.sym} 2360 -170 0 0 {name=l33 lab=pk1}
C {lab_pin.sym} 2280 -220 0 0 {name=l34 lab=runb}
C {lab_pin.sym} 2640 100 0 1 {name=l35 lab=runb}
C {lab_pin.sym} 2700 -160 0 0 {name=l36 lab=state}
C {lab_pin.sym} 2700 -100 0 0 {name=l37 lab=stateb}
C {lab_pin.sym} -820 250 0 0 {name=l38 lab=runb}
C {lab_pin.sym} 260 -380 0 0 {name=l39 lab=run}
C {lab_pin.sym} 320 -330 0 1 {name=l40 lab=rst1}
N -1040 -460 -880 -460 {lab=vdd}
N -880 -460 -840 -460 {lab=vdd}
N -840 -460 -440 -460 {lab=vdd}
N -440 -460 -400 -460 {lab=vdd}
N -400 -460 -140 -460 {lab=vdd}
N -140 -460 -100 -460 {lab=vdd}
N -100 -460 80 -460 {lab=vdd}
N 80 -460 120 -460 {lab=vdd}
N 120 -460 320 -460 {lab=vdd}
N 320 -460 360 -460 {lab=vdd}
N 360 -460 720 -460 {lab=vdd}
N 720 -460 760 -460 {lab=vdd}
N 760 -460 1280 -460 {lab=vdd}
N 1280 -460 1320 -460 {lab=vdd}
N 1320 -460 1520 -460 {lab=vdd}
N 1520 -460 1560 -460 {lab=vdd}
N 1560 -460 1780 -460 {lab=vdd}
N 1780 -460 1820 -460 {lab=vdd}
N 1820 -460 2140 -460 {lab=vdd}
N 2140 -460 2180 -460 {lab=vdd}
N 2180 -460 2360 -460 {lab=vdd}
N 2360 -460 2400 -460 {lab=vdd}
N -1040 300 -880 300 {lab=vss}
N -880 300 -840 300 {lab=vss}
N -840 300 -760 300 {lab=vss}
N -760 300 -730 300 {lab=vss}
N -730 300 -600 300 {lab=vss}
N -600 300 -500 300 {lab=vss}
N -500 300 -400 300 {lab=vss}
N -400 300 80 300 {lab=vss}
N 80 300 180 300 {lab=vss}
N 180 300 280 300 {lab=vss}
N 280 300 540 300 {lab=vss}
N 540 300 580 300 {lab=vss}
N 580 300 720 300 {lab=vss}
N 720 300 760 300 {lab=vss}
N 760 300 1080 300 {lab=vss}
N 1080 300 1280 300 {lab=vss}
N 1280 300 1320 300 {lab=vss}
N 1320 300 1520 300 {lab=vss}
N 1520 300 1560 300 {lab=vss}
N 1560 300 1820 300 {lab=vss}
N 1820 300 1860 300 {lab=vss}
N 1860 300 2100 300 {lab=vss}
N 2100 300 2140 300 {lab=vss}
N 2140 300 2360 300 {lab=vss}
N 2360 300 2460 300 {lab=vss}
N 2460 300 2560 300 {lab=vss}
N -1040 -200 -980 -200 {lab=cmp1}
N -1040 -140 -980 -140 {lab=cmp2}
N -1040 50 -920 50 {lab=run}
N -920 -10 -920 50 {lab=run}
N -920 50 -920 110 {lab=run}
N -880 20 -880 50 {lab=runb}
N -880 50 -880 80 {lab=runb}
N -880 50 -800 50 {lab=runb}
N -880 -40 -880 -460 {lab=vdd}
N -880 -10 -840 -10 {lab=vdd}
N -840 -10 -840 -460 {lab=vdd}
N -880 140 -880 300 {lab=vss}
N -880 110 -840 110 {lab=vss}
N -840 110 -840 300 {lab=vss}
N -640 100 -680 100 {lab=cmp1}
N -640 200 -680 200 {lab=run}
N -600 130 -600 150 {lab=set1}
N -600 150 -600 170 {lab=set1}
N -600 230 -600 300 {lab=vss}
N -600 70 -600 50 {lab=stateb}
N -600 50 -400 50 {lab=stateb}
N -600 100 -500 100 {lab=vss}
N -400 100 -500 100 {lab=vss}
N -500 100 -500 200 {lab=vss}
N -600 200 -500 200 {lab=vss}
N -500 200 -500 300 {lab=vss}
N -400 130 -400 300 {lab=vss}
N -400 -90 -400 -20 {lab=stateb}
N -400 -20 -400 50 {lab=stateb}
N -400 50 -400 70 {lab=stateb}
N -400 -20 -200 -20 {lab=stateb}
N -200 -20 40 -20 {lab=stateb}
N -360 -120 -360 20 {lab=state}
N -360 20 -360 100 {lab=state}
N 80 20 -360 20 {lab=state}
N -400 -250 -400 -460 {lab=vdd}
N -400 -190 -400 -170 {lab=setp}
N -400 -170 -400 -150 {lab=setp}
N -140 -190 -140 -170 {lab=setp}
N -140 -170 -280 -170 {lab=setp}
N -280 -170 -400 -170 {lab=setp}
N -140 -250 -140 -460 {lab=vdd}
N -140 -220 -100 -220 {lab=vdd}
N -100 -220 -100 -460 {lab=vdd}
N -400 -220 -440 -220 {lab=vdd}
N -400 -120 -440 -120 {lab=vdd}
N -440 -120 -440 -220 {lab=vdd}
N -440 -220 -440 -460 {lab=vdd}
N -360 -220 -340 -220 {lab=run}
N -180 -220 -200 -220 {lab=cmp1}
N 80 -350 80 -460 {lab=vdd}
N 80 -290 80 -270 {lab=rst1}
N 80 -270 80 -250 {lab=rst1}
N 80 -190 80 -170 {lab=rst2}
N 80 -170 80 -150 {lab=rst2}
N 80 -320 120 -320 {lab=vdd}
N 80 -220 120 -220 {lab=vdd}
N 80 -120 120 -120 {lab=vdd}
N 120 -120 120 -220 {lab=vdd}
N 120 -220 120 -320 {lab=vdd}
N 120 -320 120 -460 {lab=vdd}
N 40 -320 20 -320 {lab=runb}
N 40 -220 20 -220 {lab=cmp2}
N 40 -120 40 -20 {lab=stateb}
N 40 -20 40 100 {lab=stateb}
N 80 -90 80 20 {lab=state}
N 80 20 80 50 {lab=state}
N 80 50 80 70 {lab=state}
N 80 130 80 300 {lab=vss}
N 80 100 180 100 {lab=vss}
N 280 100 180 100 {lab=vss}
N 180 100 180 300 {lab=vss}
N 280 130 280 300 {lab=vss}
N 280 70 280 50 {lab=state}
N 540 70 540 50 {lab=state}
N 80 50 280 50 {lab=state}
N 280 50 410 50 {lab=state}
N 410 50 540 50 {lab=state}
N 540 50 680 50 {lab=state}
N 320 100 340 100 {lab=runb}
N 500 100 480 100 {lab=cmp2}
N 540 130 540 300 {lab=vss}
N 540 100 580 100 {lab=vss}
N 580 100 580 300 {lab=vss}
N 680 -10 680 50 {lab=state}
N 680 50 680 110 {lab=state}
N 720 -40 720 -460 {lab=vdd}
N 720 -10 760 -10 {lab=vdd}
N 760 -10 760 -460 {lab=vdd}
N 720 140 720 300 {lab=vss}
N 720 110 760 110 {lab=vss}
N 760 110 760 300 {lab=vss}
N 720 20 720 50 {lab=drive}
N 720 50 720 80 {lab=drive}
N 720 50 770 50 {lab=drive}
N 770 50 820 50 {lab=drive}
N 820 50 820 240 {lab=drive}
N 820 240 840 240 {lab=drive}
N 900 240 1080 240 {lab=rc}
N 1080 240 1080 200 {lab=rc}
N 1080 200 1160 200 {lab=rc}
N 1160 200 1240 200 {lab=rc}
N 1240 200 1240 110 {lab=rc}
N 1240 110 1240 -10 {lab=rc}
N 1280 -40 1280 -460 {lab=vdd}
N 1280 -10 1320 -10 {lab=vdd}
N 1320 -10 1320 -460 {lab=vdd}
N 1280 140 1280 300 {lab=vss}
N 1280 110 1320 110 {lab=vss}
N 1320 110 1320 300 {lab=vss}
N 1280 20 1280 50 {lab=delay}
N 1280 50 1280 80 {lab=delay}
N 1280 50 1400 50 {lab=delay}
N 1400 50 1480 50 {lab=delay}
N 1480 -10 1480 50 {lab=delay}
N 1480 50 1480 110 {lab=delay}
N 1520 -40 1520 -460 {lab=vdd}
N 1520 -10 1560 -10 {lab=vdd}
N 1560 -10 1560 -460 {lab=vdd}
N 1520 140 1520 300 {lab=vss}
N 1520 110 1560 110 {lab=vss}
N 1560 110 1560 300 {lab=vss}
N 1520 20 1520 50 {lab=delayb}
N 1520 50 1520 80 {lab=delayb}
N 1520 50 1580 50 {lab=delayb}
N 1580 50 1640 50 {lab=delayb}
N 1640 50 1640 200 {lab=delayb}
N 1640 200 1780 200 {lab=delayb}
N 1820 -250 1820 -460 {lab=vdd}
N 2140 -250 2140 -460 {lab=vdd}
N 1820 -220 1780 -220 {lab=vdd}
N 1820 -120 1780 -120 {lab=vdd}
N 1780 -120 1780 -220 {lab=vdd}
N 1780 -220 1780 -460 {lab=vdd}
N 2140 -220 2180 -220 {lab=vdd}
N 2140 -120 2180 -120 {lab=vdd}
N 2180 -120 2180 -220 {lab=vdd}
N 2180 -220 2180 -460 {lab=vdd}
N 1820 -190 1820 -170 {lab=xp}
N 1820 -170 1820 -150 {lab=xp}
N 2140 -190 2140 -170 {lab=xp}
N 2140 -170 2140 -150 {lab=xp}
N 1820 -170 1980 -170 {lab=xp}
N 1980 -170 2140 -170 {lab=xp}
N 1860 -220 1880 -220 {lab=state}
N 2100 -220 2080 -220 {lab=delayb}
N 1860 -120 1880 -120 {lab=stateb}
N 2100 -120 2080 -120 {lab=delay}
N 1820 -90 1820 -20 {lab=equal}
N 1820 -20 1820 70 {lab=equal}
N 2140 -90 2140 -20 {lab=equal}
N 2140 -20 2140 20 {lab=equal}
N 2140 20 2140 70 {lab=equal}
N 1820 -20 1980 -20 {lab=equal}
N 1980 -20 2140 -20 {lab=equal}
N 1820 130 1820 150 {lab=xn1}
N 1820 150 1820 170 {lab=xn1}
N 2140 130 2140 150 {lab=xn2}
N 2140 150 2140 170 {lab=xn2}
N 1820 100 1860 100 {lab=vss}
N 1820 200 1860 200 {lab=vss}
N 1860 100 1860 200 {lab=vss}
N 1860 200 1860 300 {lab=vss}
N 2140 100 2100 100 {lab=vss}
N 2140 200 2100 200 {lab=vss}
N 2100 100 2100 200 {lab=vss}
N 2100 200 2100 300 {lab=vss}
N 1820 230 1820 300 {lab=vss}
N 2140 230 2140 300 {lab=vss}
N 1780 100 1740 100 {lab=state}
N 2180 100 2220 100 {lab=stateb}
N 2180 200 2220 200 {lab=delay}
N 2140 20 2320 20 {lab=equal}
N 2320 -120 2320 20 {lab=equal}
N 2320 20 2320 100 {lab=equal}
N 2320 -220 2280 -220 {lab=runb}
N 2360 -250 2360 -460 {lab=vdd}
N 2360 -190 2360 -170 {lab=pk1}
N 2360 -170 2360 -150 {lab=pk1}
N 2360 -220 2400 -220 {lab=vdd}
N 2360 -120 2400 -120 {lab=vdd}
N 2400 -120 2400 -220 {lab=vdd}
N 2400 -220 2400 -460 {lab=vdd}
N 2360 -90 2360 0 {lab=pkt}
N 2360 0 2360 50 {lab=pkt}
N 2360 50 2360 70 {lab=pkt}
N 2360 50 2560 50 {lab=pkt}
N 2560 50 2560 70 {lab=pkt}
N 2360 0 2760 0 {lab=pkt}
N 2360 130 2360 300 {lab=vss}
N 2560 130 2560 300 {lab=vss}
N 2360 100 2460 100 {lab=vss}
N 2560 100 2460 100 {lab=vss}
N 2460 100 2460 300 {lab=vss}
N 2600 100 2640 100 {lab=runb}
N 2700 -160 2760 -160 {lab=state}
N 2700 -100 2760 -100 {lab=stateb}
N -800 250 -820 250 {lab=runb}
N -760 220 -760 150 {lab=set1}
N -760 150 -600 150 {lab=set1}
N -760 280 -760 300 {lab=vss}
N -760 250 -730 250 {lab=vss}
N -730 250 -730 300 {lab=vss}
N 280 -380 260 -380 {lab=run}
N 320 -410 320 -460 {lab=vdd}
N 320 -380 360 -380 {lab=vdd}
N 360 -380 360 -460 {lab=vdd}
N 320 -350 320 -330 {lab=rst1}
