v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sense_resistor.sch    Series resistance from sensed node to plate
------------------------------------------------------------} -320 -260 0 0 0.3 0.3 {}
T {rppd 4 x 2.5 um, about 180 Ohm (0.5 square and two heads),
so that R C is near t_off with the 8 pF plate.
4 um wide for the shorted-electrode current.} -120 -130 0 0 0.2 0.2 {}
N -200 0 -30 0 {lab=s}
N 30 0 200 0 {lab=c}
C {iopin.sym} -200 0 0 1 {name=p1 lab=s}
C {iopin.sym} 200 0 0 0 {name=p2 lab=c}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=R1 w=4e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
