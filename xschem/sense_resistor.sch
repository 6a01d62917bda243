v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sense_resistor.sch    Series resistance from sensed node to plate
------------------------------------------------------------} -320 -260 0 0 0.3 0.3 {}
T {rppd 4 x 3.45 um, about 240 Ohm (0.86 square and two heads).
Sized on the extracted core so that the packet charge hardly
moves with the electrode voltage at the sign-off corners. Poly rather than a MOS, because
it stays put along the ramp and needs no gate supply.
4 um wide for the shorted-electrode current.} -120 -130 0 0 0.2 0.2 {}
N -200 0 -30 0 {lab=s}
N 30 0 200 0 {lab=c}
C {iopin.sym} -200 0 0 1 {name=p1 lab=s}
C {iopin.sym} 200 0 0 0 {name=p2 lab=c}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=R1 w=4e-6 l=3.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
