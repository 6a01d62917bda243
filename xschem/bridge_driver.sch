v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bridge_driver.sch    Gate driver for the bridge switches
------------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
T {3/0.4 over 1.2/0.45:
first stage} -40 -280 0 0 0.2 0.2 {}
T {10/0.4 over 6/0.45:
NMOS gate, the wider NMOS
keeps the opening edge with
the larger last stage} 260 -320 0 0 0.2 0.2 {}
T {16/0.4: holds an off PMOS gate
at VDDH while its pins rise} 660 -320 0 0 0.2 0.2 {}
T {32/0.45: holds an on PMOS gate
within 5 mV of VSS while its pins
fall at 1 V/ns, when the channel
charge of the 40/0.4 switch leaves
through its gate} 660 260 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 520 0 0 0 {name=p2 lab=out}
C {opin.sym} 900 0 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vddh}
C {iopin.sym} -200 200 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP2 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=MP3 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 80 0 0 {name=MN3 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 150 0 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 640 0 0 0 {name=l2 lab=out}
N -200 -200 20 -200 {lab=vddh}
N 20 -200 60 -200 {lab=vddh}
N 60 -200 320 -200 {lab=vddh}
N 320 -200 360 -200 {lab=vddh}
N 360 -200 720 -200 {lab=vddh}
N 720 -200 760 -200 {lab=vddh}
N -200 200 20 200 {lab=vss}
N 20 200 60 200 {lab=vss}
N 60 200 320 200 {lab=vss}
N 320 200 360 200 {lab=vss}
N 360 200 720 200 {lab=vss}
N 720 200 760 200 {lab=vss}
N 20 -110 20 -200 {lab=vddh}
N 20 -80 60 -80 {lab=vddh}
N 60 -80 60 -200 {lab=vddh}
N 20 110 20 200 {lab=vss}
N 20 80 60 80 {lab=vss}
N 60 80 60 200 {lab=vss}
N -20 -80 -20 0 {lab=in}
N -20 0 -20 80 {lab=in}
N -200 0 -20 0 {lab=in}
N 20 -50 20 0 {lab=mid}
N 20 0 20 50 {lab=mid}
N 20 0 150 0 {lab=mid}
N 150 0 280 0 {lab=mid}
N 320 -110 320 -200 {lab=vddh}
N 320 -80 360 -80 {lab=vddh}
N 360 -80 360 -200 {lab=vddh}
N 320 110 320 200 {lab=vss}
N 320 80 360 80 {lab=vss}
N 360 80 360 200 {lab=vss}
N 280 -80 280 0 {lab=mid}
N 280 0 280 80 {lab=mid}
N 320 -50 320 0 {lab=out}
N 320 0 320 50 {lab=out}
N 320 0 520 0 {lab=out}
N 720 -110 720 -200 {lab=vddh}
N 720 -80 760 -80 {lab=vddh}
N 760 -80 760 -200 {lab=vddh}
N 720 110 720 200 {lab=vss}
N 720 80 760 80 {lab=vss}
N 760 80 760 200 {lab=vss}
N 680 -80 680 0 {lab=out}
N 680 0 680 80 {lab=out}
N 640 0 680 0 {lab=out}
N 720 -50 720 0 {lab=outb}
N 720 0 720 50 {lab=outb}
N 720 0 900 0 {lab=outb}
