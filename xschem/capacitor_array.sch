v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capacitor_array.sch    Two interleaved 8 pF unit capacitors
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}
T {Instances are listed in placement order, four rows of eight,} -420 -250 0 0 0.25 0.25 {}
T {ABBA BAAB by row (A on c1, B on c2) for a common centroid.} -420 -220 0 0 0.25 0.25 {}
T {18.2 x 18.2 um, 0.5 pF each, 16 per side for 8.0 pF.} -420 -190 0 0 0.25 0.25 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=c1}
C {iopin.sym} -360 -120 0 0 {name=p2 lab=c2}
C {iopin.sym} -360 -80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=c1}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CB1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 260 -30 0 1 {name=l6 lab=c2}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 520 -30 0 1 {name=l8 lab=c2}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CA2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 780 -30 0 1 {name=l10 lab=c1}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CA3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1040 -30 0 1 {name=l12 lab=c1}
C {lab_pin.sym} 1040 30 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CB3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1300 -30 0 1 {name=l14 lab=c2}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CB4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1560 -30 0 1 {name=l16 lab=c2}
C {lab_pin.sym} 1560 30 0 1 {name=l17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CA4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=c1}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 170 0 1 {name=l20 lab=c2}
C {lab_pin.sym} 0 230 0 1 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CA5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 260 170 0 1 {name=l22 lab=c1}
C {lab_pin.sym} 260 230 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CA6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 520 170 0 1 {name=l24 lab=c1}
C {lab_pin.sym} 520 230 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CB6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 780 170 0 1 {name=l26 lab=c2}
C {lab_pin.sym} 780 230 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CB7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1040 170 0 1 {name=l28 lab=c2}
C {lab_pin.sym} 1040 230 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CA7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1300 170 0 1 {name=l30 lab=c1}
C {lab_pin.sym} 1300 230 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=CA8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1560 170 0 1 {name=l32 lab=c1}
C {lab_pin.sym} 1560 230 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 200 0 0 {name=CB8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1820 170 0 1 {name=l34 lab=c2}
C {lab_pin.sym} 1820 230 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 370 0 1 {name=l36 lab=c1}
C {lab_pin.sym} 0 430 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CB9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 260 370 0 1 {name=l38 lab=c2}
C {lab_pin.sym} 260 430 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CB10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 520 370 0 1 {name=l40 lab=c2}
C {lab_pin.sym} 520 430 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CA10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 780 370 0 1 {name=l42 lab=c1}
C {lab_pin.sym} 780 430 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CA11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1040 370 0 1 {name=l44 lab=c1}
C {lab_pin.sym} 1040 430 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CB11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1300 370 0 1 {name=l46 lab=c2}
C {lab_pin.sym} 1300 430 0 1 {name=l47 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CB12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1560 370 0 1 {name=l48 lab=c2}
C {lab_pin.sym} 1560 430 0 1 {name=l49 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 400 0 0 {name=CA12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1820 370 0 1 {name=l50 lab=c1}
C {lab_pin.sym} 1820 430 0 1 {name=l51 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CB13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 570 0 1 {name=l52 lab=c2}
C {lab_pin.sym} 0 630 0 1 {name=l53 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CA13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 260 570 0 1 {name=l54 lab=c1}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=CA14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 520 570 0 1 {name=l56 lab=c1}
C {lab_pin.sym} 520 630 0 1 {name=l57 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CB14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 780 570 0 1 {name=l58 lab=c2}
C {lab_pin.sym} 780 630 0 1 {name=l59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CB15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1040 570 0 1 {name=l60 lab=c2}
C {lab_pin.sym} 1040 630 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CA15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1300 570 0 1 {name=l62 lab=c1}
C {lab_pin.sym} 1300 630 0 1 {name=l63 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CA16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1560 570 0 1 {name=l64 lab=c1}
C {lab_pin.sym} 1560 630 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CB16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1820 570 0 1 {name=l66 lab=c2}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=vss}
