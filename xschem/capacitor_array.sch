v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capacitor_array.sch    Two interleaved 8 pF unit capacitors
------------------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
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
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CB1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=c2}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CB2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 240 -30 0 1 {name=l8 lab=c2}
C {lab_pin.sym} 240 30 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CA2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 360 -30 0 1 {name=l10 lab=c1}
C {lab_pin.sym} 360 30 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CA3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 480 -30 0 1 {name=l12 lab=c1}
C {lab_pin.sym} 480 30 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 600 -30 0 1 {name=l14 lab=c2}
C {lab_pin.sym} 600 30 0 1 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CB4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 720 -30 0 1 {name=l16 lab=c2}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CA4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 840 -30 0 1 {name=l18 lab=c1}
C {lab_pin.sym} 840 30 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CB5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 110 0 1 {name=l20 lab=c2}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 140 0 0 {name=CA5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 120 110 0 1 {name=l22 lab=c1}
C {lab_pin.sym} 120 170 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 140 0 0 {name=CA6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 240 110 0 1 {name=l24 lab=c1}
C {lab_pin.sym} 240 170 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 140 0 0 {name=CB6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 360 110 0 1 {name=l26 lab=c2}
C {lab_pin.sym} 360 170 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 140 0 0 {name=CB7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 480 110 0 1 {name=l28 lab=c2}
C {lab_pin.sym} 480 170 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 140 0 0 {name=CA7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 600 110 0 1 {name=l30 lab=c1}
C {lab_pin.sym} 600 170 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 140 0 0 {name=CA8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 720 110 0 1 {name=l32 lab=c1}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 140 0 0 {name=CB8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 840 110 0 1 {name=l34 lab=c2}
C {lab_pin.sym} 840 170 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CA9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 250 0 1 {name=l36 lab=c1}
C {lab_pin.sym} 0 310 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 280 0 0 {name=CB9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 120 250 0 1 {name=l38 lab=c2}
C {lab_pin.sym} 120 310 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 280 0 0 {name=CB10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 240 250 0 1 {name=l40 lab=c2}
C {lab_pin.sym} 240 310 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 280 0 0 {name=CA10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 360 250 0 1 {name=l42 lab=c1}
C {lab_pin.sym} 360 310 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 280 0 0 {name=CA11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 480 250 0 1 {name=l44 lab=c1}
C {lab_pin.sym} 480 310 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 280 0 0 {name=CB11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 600 250 0 1 {name=l46 lab=c2}
C {lab_pin.sym} 600 310 0 1 {name=l47 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 280 0 0 {name=CB12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 720 250 0 1 {name=l48 lab=c2}
C {lab_pin.sym} 720 310 0 1 {name=l49 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 280 0 0 {name=CA12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 840 250 0 1 {name=l50 lab=c1}
C {lab_pin.sym} 840 310 0 1 {name=l51 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CB13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 390 0 1 {name=l52 lab=c2}
C {lab_pin.sym} 0 450 0 1 {name=l53 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 420 0 0 {name=CA13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 120 390 0 1 {name=l54 lab=c1}
C {lab_pin.sym} 120 450 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 420 0 0 {name=CA14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 240 390 0 1 {name=l56 lab=c1}
C {lab_pin.sym} 240 450 0 1 {name=l57 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 420 0 0 {name=CB14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 360 390 0 1 {name=l58 lab=c2}
C {lab_pin.sym} 360 450 0 1 {name=l59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 420 0 0 {name=CB15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 480 390 0 1 {name=l60 lab=c2}
C {lab_pin.sym} 480 450 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 420 0 0 {name=CA15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 600 390 0 1 {name=l62 lab=c1}
C {lab_pin.sym} 600 450 0 1 {name=l63 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 420 0 0 {name=CA16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 720 390 0 1 {name=l64 lab=c1}
C {lab_pin.sym} 720 450 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=CB16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 840 390 0 1 {name=l66 lab=c2}
C {lab_pin.sym} 840 450 0 1 {name=l67 lab=vss}
