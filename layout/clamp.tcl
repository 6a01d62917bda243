#-------------------------------------------------------------------------------
# clamp.tcl    Sensed-node clamp with its detector and resistors
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start clamp

# Wires are given by their centre line and width.
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    layout::paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    layout::paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc via {layer x y {width 0.3} {height 0.3}} {
    layout::paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

#------------------------------------------------------------------ resistors
# RG, RY and RX are 2, 4 and 20 straight bars of 0.5 x 50 um in one array,
# joined in series by Metal1 at their heads. Bars bent in poly would be
# extracted short of the schematic's length by about 2 w a bend.
layout::place sg13g2::rppd rr 0 0 {w 0.5 l 50 nx 26 bar 0}
proc bar {k} { expr {1.27 + 0.98 * $k} }
set head_top    51.69
set head_bottom 1.21

foreach {first last} {0 1  2 5  6 25} {
    for {set k $first} {$k < $last} {incr k} {
        if {($k - $first) % 2 == 0} { set y $head_top } else { set y $head_bottom }
        foreach layer {metal1 metal2} {
            hwire $layer $y [expr {[bar $k] - 0.18}] [expr {[bar [expr {$k + 1}]] + 0.18}] 0.28
        }
    }
}

#------------------------------------------------------------------ transistors
layout::place sg13g2::sg13_hv_nmos mn2 8.5 -6.5  {w 1 l 0.45 nf 1 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_pmos mp3 11  -10   {w 4 l 0.4 nf 1 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_pmos md  14  -6.5  {w 0.5 l 1 nf 3 topc 0 botc 1 viagate 0}
layout::place sg13g2::sg13_hv_nmos mm  23.2 -15  {w 10 l 0.45 nf 4 topc 0 botc 1 viagate 0}

#------------------------------------------------------------------ n-well and tap
# MP3 and the detector stack share one n-well, tied to node.
layout::paint nwell         11    -10    21.5  -4.76
layout::paint nsubdiff      20.0  -6.5   21.0  -5.5
layout::paint nsubdiffcont  20.2  -6.3   20.8  -5.7
via via1 20.5 -6.0

# The inner heads of the stack carry no wire, so their Metal2 pads are
# lengthened to the minimum area.
vwire metal2 16.15 -5.63 -4.9
vwire metal2 17.53 -5.63 -4.9

#------------------------------------------------------------------ vss
# Substrate strip along the bottom, joined to the resistor ring at the left.
layout::paint metal1        0     -17    28    -16
layout::paint psubdiff      0.3   -16.9  27.7  -16.1
layout::paint psubdiffcont  0.5   -16.7  27.5  -16.3
layout::paint metal1        0     -17    0.54   0.54
vwire metal1 [bar 0]  0.38 1.35 0.36
vwire metal1 [bar 25] 0.38 1.35 0.36
vwire metal2 [bar 0]  0.9  1.35 0.36
vwire metal2 [bar 25] 0.9  1.35 0.36

vwire metal2 9.48 -5.82 -16.5
via via1 9.48 -16.5

hwire metal1 -6.1 15.3 18.4
vwire metal1 16.84 -16.5 -6.1 0.3

foreach x {24.18 25.84} {
    vwire metal2 $x -9.63 -16.5
    via via1 $x -16.5
}

#------------------------------------------------------------------ channel
# Horizontal bars on Metal3 above the transistors, reached on Metal2.
set node_bar {-1.9 -0.6}
set g_bar    -2.4
set y_bar    -3.1
set x_bar    -3.8

layout::paint metal3 0 [lindex $node_bar 0] 27.0 [lindex $node_bar 1]
hwire metal3 $g_bar [expr {[bar 1] - 0.2}] 27.65 0.4
hwire metal3 $y_bar [expr {[bar 5] - 0.2}] 13.4  0.4
hwire metal3 $x_bar [expr {[bar 6] - 0.2}] 19.1  0.4

# resistor ends
vwire metal2 [bar 1] $g_bar 1.35 0.3
via via2 [bar 1] $g_bar
vwire metal2 [bar 2] -1.9 1.35 0.3
via via2 [bar 2] -1.25 0.3 1.1
vwire metal2 [bar 5] $y_bar 1.35 0.3
via via2 [bar 5] $y_bar
vwire metal2 [bar 6] $x_bar 1.35 0.3
via via2 [bar 6] $x_bar

# node
foreach x {12.55 14.77 20.5} {
    vwire metal2 $x -6.0 -0.7
    via via2 $x -1.25 0.3 1.1
}
foreach x {23.35 25.01 26.67} {
    vwire metal2 $x -9.63 -4.5
    vwire metal2 $x -4.5 -0.7 0.6
    via via2 $x -1.25 0.5 1.1
}

# g
vwire metal2 11.77 -7.38 $g_bar
via via2 11.77 $g_bar
hwire metal1 -14.85 23.6 27.6
via via1 27.45 -14.85
vwire metal2 27.45 -14.85 $g_bar 0.3
via via2 27.45 $g_bar

# y
vwire metal2 8.65 -5.82 $y_bar
via via2 8.65 $y_bar
hwire metal1 -5.16 12.0 13.35
via via1 13.2 -5.16
vwire metal2 13.2 -5.16 $y_bar
via via2 13.2 $y_bar

# x
hwire metal1 -5.1 8.9 10.15
via via1 10.0 -5.1
vwire metal2 10.0 -5.1 $x_bar
via via2 10.0 $x_bar
vwire metal2 18.91 -5.63 $x_bar
via via2 18.91 $x_bar

#------------------------------------------------------------------ ports
layout::pin metal3 0 -1.9 1.0 -0.6 node 1
layout::pin metal1 0 -17  1.0 -16  vss  2

layout::finish
