v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capacitor_array.sch    Two interleaved 8 pF unit capacitors
------------------------------------------------------------} -200 -380 0 0 0.3 0.3 {}
T {Units are drawn in placement order, four rows of eight.} -200 -260 0 0 0.25 0.25 {}
T {Rows alternate ABBA ABBA and BAAB BAAB (A on c1, B on c2) for a common centroid.} -200 -230 0 0 0.25 0.25 {}
T {18.2 x 18.2 um, 0.5 pF each, 16 per side for 8.0 pF} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=c1}
C {iopin.sym} 1600 -70 0 0 {name=p2 lab=c2}
C {iopin.sym} -200 960 0 1 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CA2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CA3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CB3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CA4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CA5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CA6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CB6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CB7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CA7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CA8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CB8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CA9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CB9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CA10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CA11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CB11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CB12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CA12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CB13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CA13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CA14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CB14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CB15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CA15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CA16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CB16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} -40 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 360 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -40 660 0 0 {name=l3 lab=vss}
N -200 -100 -100 -100 {lab=c1}
N -100 -100 -100 200 {lab=c1}
N -100 200 -100 500 {lab=c1}
N -100 500 -100 800 {lab=c1}
N 1500 -70 1600 -70 {lab=c2}
N 1500 -70 1500 230 {lab=c2}
N 1500 230 1500 530 {lab=c2}
N 1500 530 1500 830 {lab=c2}
N 0 -30 0 -100 {lab=c1}
N 600 -30 600 -100 {lab=c1}
N 800 -30 800 -100 {lab=c1}
N 1400 -30 1400 -100 {lab=c1}
N -100 -100 0 -100 {lab=c1}
N 0 -100 600 -100 {lab=c1}
N 600 -100 800 -100 {lab=c1}
N 800 -100 1400 -100 {lab=c1}
N 200 -30 200 -70 {lab=c2}
N 400 -30 400 -70 {lab=c2}
N 1000 -30 1000 -70 {lab=c2}
N 1200 -30 1200 -70 {lab=c2}
N 200 -70 400 -70 {lab=c2}
N 400 -70 1000 -70 {lab=c2}
N 1000 -70 1200 -70 {lab=c2}
N 1200 -70 1500 -70 {lab=c2}
N 0 30 0 60 {lab=vss}
N 200 30 200 60 {lab=vss}
N 400 30 400 60 {lab=vss}
N 600 30 600 60 {lab=vss}
N 800 30 800 60 {lab=vss}
N 1000 30 1000 60 {lab=vss}
N 1200 30 1200 60 {lab=vss}
N 1400 30 1400 60 {lab=vss}
N -40 60 0 60 {lab=vss}
N 0 60 200 60 {lab=vss}
N 200 60 400 60 {lab=vss}
N 400 60 600 60 {lab=vss}
N 600 60 800 60 {lab=vss}
N 800 60 1000 60 {lab=vss}
N 1000 60 1200 60 {lab=vss}
N 1200 60 1400 60 {lab=vss}
N 200 270 200 200 {lab=c1}
N 400 270 400 200 {lab=c1}
N 1000 270 1000 200 {lab=c1}
N 1200 270 1200 200 {lab=c1}
N -100 200 200 200 {lab=c1}
N 200 200 400 200 {lab=c1}
N 400 200 1000 200 {lab=c1}
N 1000 200 1200 200 {lab=c1}
N 0 270 0 230 {lab=c2}
N 600 270 600 230 {lab=c2}
N 800 270 800 230 {lab=c2}
N 1400 270 1400 230 {lab=c2}
N 0 230 600 230 {lab=c2}
N 600 230 800 230 {lab=c2}
N 800 230 1400 230 {lab=c2}
N 1400 230 1500 230 {lab=c2}
N 0 330 0 360 {lab=vss}
N 200 330 200 360 {lab=vss}
N 400 330 400 360 {lab=vss}
N 600 330 600 360 {lab=vss}
N 800 330 800 360 {lab=vss}
N 1000 330 1000 360 {lab=vss}
N 1200 330 1200 360 {lab=vss}
N 1400 330 1400 360 {lab=vss}
N -40 360 0 360 {lab=vss}
N 0 360 200 360 {lab=vss}
N 200 360 400 360 {lab=vss}
N 400 360 600 360 {lab=vss}
N 600 360 800 360 {lab=vss}
N 800 360 1000 360 {lab=vss}
N 1000 360 1200 360 {lab=vss}
N 1200 360 1400 360 {lab=vss}
N 0 570 0 500 {lab=c1}
N 600 570 600 500 {lab=c1}
N 800 570 800 500 {lab=c1}
N 1400 570 1400 500 {lab=c1}
N -100 500 0 500 {lab=c1}
N 0 500 600 500 {lab=c1}
N 600 500 800 500 {lab=c1}
N 800 500 1400 500 {lab=c1}
N 200 570 200 530 {lab=c2}
N 400 570 400 530 {lab=c2}
N 1000 570 1000 530 {lab=c2}
N 1200 570 1200 530 {lab=c2}
N 200 530 400 530 {lab=c2}
N 400 530 1000 530 {lab=c2}
N 1000 530 1200 530 {lab=c2}
N 1200 530 1500 530 {lab=c2}
N 0 630 0 660 {lab=vss}
N 200 630 200 660 {lab=vss}
N 400 630 400 660 {lab=vss}
N 600 630 600 660 {lab=vss}
N 800 630 800 660 {lab=vss}
N 1000 630 1000 660 {lab=vss}
N 1200 630 1200 660 {lab=vss}
N 1400 630 1400 660 {lab=vss}
N -40 660 0 660 {lab=vss}
N 0 660 200 660 {lab=vss}
N 200 660 400 660 {lab=vss}
N 400 660 600 660 {lab=vss}
N 600 660 800 660 {lab=vss}
N 800 660 1000 660 {lab=vss}
N 1000 660 1200 660 {lab=vss}
N 1200 660 1400 660 {lab=vss}
N 200 870 200 800 {lab=c1}
N 400 870 400 800 {lab=c1}
N 1000 870 1000 800 {lab=c1}
N 1200 870 1200 800 {lab=c1}
N -100 800 200 800 {lab=c1}
N 200 800 400 800 {lab=c1}
N 400 800 1000 800 {lab=c1}
N 1000 800 1200 800 {lab=c1}
N 0 870 0 830 {lab=c2}
N 600 870 600 830 {lab=c2}
N 800 870 800 830 {lab=c2}
N 1400 870 1400 830 {lab=c2}
N 0 830 600 830 {lab=c2}
N 600 830 800 830 {lab=c2}
N 800 830 1400 830 {lab=c2}
N 1400 830 1500 830 {lab=c2}
N 0 930 0 960 {lab=vss}
N 200 930 200 960 {lab=vss}
N 400 930 400 960 {lab=vss}
N 600 930 600 960 {lab=vss}
N 800 930 800 960 {lab=vss}
N 1000 930 1000 960 {lab=vss}
N 1200 930 1200 960 {lab=vss}
N 1400 930 1400 960 {lab=vss}
N -200 960 0 960 {lab=vss}
N 0 960 200 960 {lab=vss}
N 200 960 400 960 {lab=vss}
N 400 960 600 960 {lab=vss}
N 600 960 800 960 {lab=vss}
N 800 960 1000 960 {lab=vss}
N 1000 960 1200 960 {lab=vss}
N 1200 960 1400 960 {lab=vss}
