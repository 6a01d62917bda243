v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist flecam"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 -60 -180 -60 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 120 80 140 80 {}
L 4 0 -180 0 -160 {}
L 4 60 -180 60 -160 {}
L 4 0 160 0 180 {}
B 5 137.5 -82.5 142.5 -77.5 {name=E1 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=E2 dir=inout}
B 5 57.5 -182.5 62.5 -177.5 {name=VSTIM dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IREF dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VREF dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PD dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=RUN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=POL dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=SHORT dir=in}
B 5 137.5 77.5 142.5 82.5 {name=PKT dir=out}
B 5 -62.5 -182.5 -57.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDDH dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {E1} 112 -90 0 1 0.2 0.2 {}
T {E2} 112 -50 0 1 0.2 0.2 {}
T {PKT} 112 70 0 1 0.2 0.2 {}
T {IREF} -112 -130 0 0 0.2 0.2 {}
T {VREF} -112 -90 0 0 0.2 0.2 {}
T {PD} -112 -50 0 0 0.2 0.2 {}
T {RUN} -112 -10 0 0 0.2 0.2 {}
T {EN} -112 30 0 0 0.2 0.2 {}
T {POL} -112 70 0 0 0.2 0.2 {}
T {SHORT} -112 110 0 0 0.2 0.2 {}
T {VDD} -60 -152 0 0 0.2 0.2 {hcenter=true}
T {VDDH} 0 -152 0 0 0.2 0.2 {hcenter=true}
T {VSTIM} 60 -152 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 136 0 0 0.2 0.2 {hcenter=true}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
