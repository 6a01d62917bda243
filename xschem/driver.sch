v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch    Tapered gate driver for hv switches
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=in}
C {opin.sym} -360 -120 0 0 {name=p2 lab=out}
C {opin.sym} -360 -80 0 0 {name=p3 lab=outb}
C {iopin.sym} -360 -40 0 0 {name=p4 lab=vddh}
C {iopin.sym} -360 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vddh}
T {3/0.4 over 1.2/0.45: first stage} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 280 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP2 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=vddh}
C {lab_pin.sym} 540 0 0 1 {name=l17 lab=vddh}
T {10/0.4 over 4/0.45: NMOS gate, taper 3.3} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l18 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l22 lab=outb}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1060 -30 0 1 {name=l24 lab=vddh}
C {lab_pin.sym} 1060 0 0 1 {name=l25 lab=vddh}
T {3/0.4 over 1.2/0.45: small PMOS gate} 1070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l26 lab=outb}
C {lab_pin.sym} 1280 0 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1320 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=vss}
