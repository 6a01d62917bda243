#-------------------------------------------------------------------------------
# clamp.tcl    Sensed-node clamp with its detectors and resistors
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

# Via1 and Via2 on one spot, from Metal1 to Metal3.
proc up {x y} {
    via metal2 $x $y 0.38 0.38
    via metal3 $x $y 0.38 0.38
    via via1 $x $y
    via via2 $x $y
}

#------------------------------------------------------------------ resistors
# RG, RY and RXD are 2, 2 and 22 straight rhigh bars of 0.5 x 50 um in one
# array, joined in series by Metal1 at their heads. Magic writes them without
# nSD, which layout/extblock.py adds.
layout::place sg13g2::rhigh rr 0 0 {w 0.5 l 50 nx 26 bar 0}
proc bar {k} { expr {1.27 + 0.98 * $k} }
set head_top    51.69
set head_bottom 1.21

foreach {first last} {0 1  2 3  4 25} {
    for {set k $first} {$k < $last} {incr k} {
        if {($k - $first) % 2 == 0} { set y $head_top } else { set y $head_bottom }
        foreach layer {metal1 metal2} {
            hwire $layer $y [expr {[bar $k] - 0.18}] [expr {[bar [expr {$k + 1}]] + 0.18}] 0.28
        }
    }
}

#------------------------------------------------------------------ transistors
layout::place sg13g2::sg13_hv_nmos mn2d 5.7  -8.0  {w 1 l 0.45 nf 1 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_nmos mr   6.5  -14.5 {w 0.5 l 0.45 nf 1 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_nmos mn2f 8.5  -11.0 {w 3 l 0.45 nf 1 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_pmos mp3  11.5 -13.5 {w 5 l 0.4 nf 2 topc 1 botc 0 viagate 0}
layout::place sg13g2::sg13_hv_pmos md   11.5 -6.5  {w 0.5 l 8 nf 1 topc 0 botc 1 viagate 0}
layout::place sg13g2::sg13_hv_nmos mm   23.2 -15   {w 5 l 0.45 nf 4 topc 0 botc 1 viagate 0}

#------------------------------------------------------------------ capacitor
layout::place sg13g2::cap_cmim cc 0.5 -16.0 {w 3.6 l 3.6}

#------------------------------------------------------------------ n-well and tap
# MP3 and MD share one n-well, tied to node.
layout::paint nwell         11.3  -13.7  21.7  -4.76
layout::paint nsubdiff      20.15 -9.0   21.15 -8.0
layout::paint nsubdiffcont  20.35 -8.8   20.95 -8.2
layout::paint metal1        20.3  -8.85  21.0  -8.15
via via1 20.65 -8.5
vwire metal2 20.65 -8.7 -0.7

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

# sources of MN2D, MN2F and MM on Metal2
foreach {x top} {5.85 -7.79  8.65 -10.6  24.18 -9.63  25.84 -9.63} {
    vwire metal2 $x $top -16.5
    via via1 $x -16.5
}

# MR source and gate on Metal1. Its Metal2 pads carry no wire, so they are
# lengthened to the minimum area.
vwire metal2 6.65 -14.29 -13.55
vwire metal2 7.48 -14.29 -13.55
layout::paint metal1 6.86  -13.68 7.93  -13.52
layout::paint metal1 7.63  -16.5  7.93  -13.52

# MD gate
vwire metal1 16.84 -16.5 -6.1 0.3

#------------------------------------------------------------------ channel
# Horizontal bars on Metal3 above the transistors, reached on Metal2.
set node_bar {-1.9 -0.6}
set g_bar    -2.4
set y_bar    -3.1
set xd_bar   -3.8

layout::paint metal3 0 [lindex $node_bar 0] 27.0 [lindex $node_bar 1]
hwire metal3 $g_bar  [expr {[bar 1] - 0.2}] 27.65 0.4
hwire metal3 $y_bar  [expr {[bar 3] - 0.2}] 11.55 0.4
hwire metal3 $xd_bar 4.95                   12.6  0.4

# resistor ends
vwire metal2 [bar 1] $g_bar 1.35 0.3
via via2 [bar 1] $g_bar
vwire metal2 [bar 2] -1.9 1.35 0.3
via via2 [bar 2] -1.25 0.3 1.1
vwire metal2 [bar 3] $y_bar 1.35 0.3
via via2 [bar 3] $y_bar
vwire metal2 [bar 4] $xd_bar 1.35 0.3
via via2 [bar 4] $xd_bar

# node: MP3 source, MD source with the tap, and the MM drains
foreach x {13.05 20.65} {
    vwire metal2 $x -6.0 -0.7
    via via2 $x -1.25 0.3 1.1
}
vwire metal2 13.05 -12.85 -6.0
foreach x {23.35 25.01 26.67} {
    vwire metal2 $x -10.0 -4.5
    vwire metal2 $x -4.5 -0.7 0.6
    via via2 $x -1.25 0.5 1.1
}

# g: MP3 drains joined below the device, and the MM gates
layout::paint metal1 12.12 -13.35 13.98 -13.15
layout::paint metal1 12.12 -13.35 12.42 -12.81
layout::paint metal1 13.68 -13.35 13.98 -12.81
vwire metal2 13.83 -12.85 $g_bar
via via2 13.83 $g_bar
hwire metal1 -14.85 23.6 27.6
via via1 27.45 -14.85
vwire metal2 27.45 -14.85 $g_bar 0.3
via via2 27.45 $g_bar

# y: MN2D and MN2F drains, and the MP3 gates
vwire metal2 6.68 -7.2 $y_bar
via via2 6.68 $y_bar
vwire metal2 9.48 -8.5 $y_bar
via via2 9.48 $y_bar
layout::paint metal1 11.0 -7.74 13.6 -7.58
layout::paint metal1 11.0 -7.86 11.4 -7.46
via via1 11.2 -7.66
vwire metal2 11.2 -7.81 $y_bar 0.3
via via2 11.2 $y_bar

# xd: MD drain, and the MN2D gate brought up on Metal3
vwire metal2 12.27 -5.85 $xd_bar
via via2 12.27 $xd_bar
layout::paint metal1 6.06 -6.68 6.47 -6.0
layout::paint metal1 5.3  -6.3  6.47 -6.0
up 5.5 -6.15
vwire metal3 5.5 -6.15 $xd_bar 0.3

# xf: bottom plate, MR drain and MN2F gate on Metal3
layout::paint metal5 5.1 -12.1 6.3 -11.3
via metal4 5.9 -11.7 0.38 0.38
via metal3 5.9 -11.7 0.38 0.38
via via4 5.9 -11.7
via via3 5.9 -11.7
via via2 6.65 -14.07
via metal3 6.65 -14.07 0.3 0.5
vwire metal3 6.65 -14.07 -11.7 0.3
hwire metal3 -11.7 5.9 8.25 0.3
layout::paint metal1 8.86 -7.68 9.27 -7.1
layout::paint metal1 7.9  -7.3  9.27 -7.1
up 8.1 -7.2
vwire metal3 8.1 -11.7 -7.2 0.3

# top plate on node through TopMetal1 and an island of Metal5 over the bar
layout::paint metal6 2.08 -12.5 3.72 -0.43
layout::paint metal5 2.0  -2.15 3.8  -0.35
via via5 2.9 -1.25 0.62 0.62
via metal4 2.9 -1.25 0.38 0.38
via via4 2.9 -1.25
via via3 2.9 -1.25

#------------------------------------------------------------------ ports
layout::pin metal3 0 -1.9 1.0 -0.6 node 1
layout::pin metal1 0 -17  1.0 -16  vss  2

layout::finish
