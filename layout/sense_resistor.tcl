#-------------------------------------------------------------------------------
# sense_resistor.tcl    Series resistor between sensed node and plate
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start sense_resistor

#------------------------------------------------------------------ resistor
# rppd 4/3.45 um with its own substrate ring, which is the vss port.
layout::place sg13g2::rppd r1 0 0 {w 4 l 3.45 bar 0}

#------------------------------------------------------------------ ports
# Head contacts carry a via1 and a Metal2 pad, 3.86 x 0.37 um each.
layout::paint metal2 1.09 4.89 4.95 5.26
layout::pin   metal2 1.09 4.89 4.95 5.26 s 1
layout::paint metal2 1.09 1.02 4.95 1.39
layout::pin   metal2 1.09 1.02 4.95 1.39 c 2
layout::paint metal1 0.38 5.74 5.66 5.9
layout::pin   metal1 0.38 5.74 5.66 5.9 vss 3

layout::finish
