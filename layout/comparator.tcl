#-------------------------------------------------------------------------------
# comparator.tcl    Comparator with regenerative load
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start comparator

set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

#------------------------------------------------------------------ floorplan
# The PMOS devices stand above a channel of Metal3 bars with their gate
# contacts on one line below them. The first stage's NMOS hang below the
# channel with their gate contacts on one line above them. Every drain and
# gate rises on Metal2 to its bar, and sources reach the rails on Metal1.
#
# The second stage's NMOS sit on a higher line of their own, right under
# their PMOS, so that e, o2, f and out are short stubs inside that column.
# A track serves several nets where their stubs do not overlap, and e has no
# bar at all.
set gate_p    1.2
set gate_n   -7.8
set gate_c   -5.4
set vdd_rail {4.0 4.6}
set cs_rail  {7.0 7.6}
set vss_rail {-11.4 -10.8}

# Tracks top down. A riser from above and one from below at the same x must
# belong to one net, or the net from above must have the higher track.
# d1 and d2 keep away from pd and from each other. pdb beside d1 lifts it
# at power-down release, where pd alone would pull both below VSS.
set pitch 0.6
foreach {track nets} {
    0  {inp o2}
    1  {inm}
    2  {cs}
    3  {ibias f}
    4  {d1}
    5  {pdb}
    6  {pd}
    9  {d2}
    11 {out}
} {
    foreach net $nets { set bar($net) [expr {-$pitch * $track}] }
}

#------------------------------------------------------------------ wires
# Wires are given by their centre line and width.
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    layout::paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc via {layer x y {width 0.2} {height 0.2}} {
    layout::paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A Metal2 riser from y to the bar of net, ending in a Via2. A riser shorter
# than 0.75 um is lengthened beyond y, because its area would miss M2.d.
proc riser {x y net} {
    global bar reach
    set yb $bar($net)
    if {$y > $yb} {
        set ends [list [expr {$yb - 0.145}] [expr {max($y, $yb + 0.605)}]]
    } else {
        set ends [list [expr {min($y, $yb - 0.605)}] [expr {$yb + 0.145}]]
    }
    vwire metal2 $x {*}$ends
    via via2 $x $yb
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set reach($net) [list $x $x]
    }
}

# Metal1 tab from a gate contact at x y to a Via1 at dx from it, one contact
# height away from the device, and a riser from there.
proc gate_riser {x y dx direction net {half 0.13}} {
    set xv [expr {$x + $dx}]
    set yv [expr {$y + 0.3 * $direction}]
    set far [expr {$y + 0.445 * $direction}]
    set near [expr {$y - 0.08 * $direction}]
    layout::paint metal1 [expr {min($x - $half, $xv - 0.145)}] [expr {min($near, $far)}] \
        [expr {max($x + $half, $xv + 0.145)}] [expr {max($near, $far)}]
    via via1 $xv $yv
    vwire metal2 $xv [expr {$yv - 0.145}] [expr {$yv + 0.145}]
    riser $xv $yv $net
}

#------------------------------------------------------------------ devices
# Places a kit device with its origin at x y, mirrored left to right if flip.
# layout::place goes by the bounding box, which moves with the width here.
proc put {generator instance x y flip parameters} {
    magic::box 0 0 0 0
    magic::gencell $generator $instance {*}$parameters
    set def [magic::instance list celldef $instance]
    magic::select cell $instance
    magic::delete
    magic::box ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        set placed [magic::getcell $def h child 0 0]
    } else {
        set placed [magic::getcell $def child 0 0]
    }
    magic::select cell $placed
    magic::identify $instance
    magic::select clear
}

# Places a one-finger device by its gate contact, drain on the left unless
# flipped. Returns the drain x, the source x and the centre and bottom of the
# diffusion. The generator grows the diffusion round the contacts below
# 0.3 um of width, which moves the strips and the gate contact.
proc device {generator instance x gate w l flip options} {
    set kind [expr {[string match *pmos $generator] ? "p" : "n"}]
    if {$w < 0.3} {
        set offset [expr {$l / 2.0 + 0.22}]
        set reach_gate 0.295
    } else {
        set offset [expr {$l / 2.0 + 0.19}]
        set reach_gate 0.22
    }
    if {$kind eq "p"} {
        set contacts {topc 0 botc 1}
        set centre [expr {$gate + $reach_gate + $w / 2.0}]
    } else {
        set contacts {topc 1 botc 0}
        set centre [expr {$gate - $reach_gate - $w / 2.0}]
    }
    set origin [expr {$centre + ($kind eq "p" ? -0.095 : 0.095)}]
    if {$w < 0.3} { set origin [expr {$centre + 0.135}] }

    put $generator $instance $x $origin $flip [list w $w l $l nf 1 {*}$contacts viagate 0 {*}$options]

    set side [expr {$flip ? -1 : 1}]
    return [list [expr {$x - $side * $offset}] [expr {$x + $side * $offset}] \
        $centre [expr {$centre - $w / 2.0}]]
}

# Source strip on Metal1 to a rail.
proc to_rail {x y rail} {
    lassign $rail low high
    layout::paint metal1 [expr {$x - 0.13}] [expr {min($y, $low)}] \
        [expr {$x + 0.13}] [expr {max($y, $high)}]
}

# The drain strip of a narrow device is lengthened on Metal1 away from the
# gate, because the strip alone is under the minimum area (M1.d).
proc drain_pad {x yc w direction} {
    if {$w >= 1.0} return
    set near $yc
    set far [expr {$yc - $direction * ($w / 2.0 + 0.2)}]
    layout::paint metal1 [expr {$x - 0.15}] [expr {min($near, $far)}] [expr {$x + 0.15}] [expr {max($near, $far)}]
}

# A device with its source on a rail, drain and gate on bars, or left bare
# where the net is "". The gate via sits at dx from the gate, by default 0.2
# towards the source of a short device and on the gate of a long one.
# Returns the drain x and the centre of the diffusion.
proc rail_device {generator instance x w l flip drain gate rail {yg ""} {dx ""}} {
    global gate_p gate_n
    set kind [expr {[string match *pmos $generator] ? "p" : "n"}]
    if {$yg eq ""} { set yg [expr {$kind eq "p" ? $gate_p : $gate_n}] }
    set direction [expr {$kind eq "p" ? -1 : 1}]
    lassign [device $generator $instance $x $yg $w $l $flip {viasrc 0}] xd xs yc
    if {$drain ne ""} { riser $xd $yc $drain }
    drain_pad $xd $yc $w $direction
    set side [expr {$flip ? -1 : 1}]
    if {$gate ne ""} {
        if {$l < 0.3} {
            if {$dx eq ""} { set dx 0.2 }
            gate_riser $x $yg [expr {$dx * $side}] $direction $gate
        } else {
            if {$dx eq ""} { set dx 0 }
            gate_riser $x $yg [expr {$dx * $side}] $direction $gate [expr {$l / 2.0 - 0.02}]
        }
    }
    to_rail $xs $yc $rail
    return [list $xd $yc]
}

# A sleep dummy, its drain and source joined on Metal1 under the diffusion
# and riding on one bar. Its gate is on pdb.
proc dummy {instance x w flip net options strip {yg ""} {dx 0.2}} {
    global nmos gate_n
    if {$yg eq ""} { set yg $gate_n }
    lassign [device $nmos $instance $x $yg $w 0.13 $flip $options] xd xs yc yd
    layout::paint metal1 [expr {min($xd, $xs) - 0.15}] [expr {$yd - 0.3}] \
        [expr {max($xd, $xs) + 0.15}] [expr {$yd + 0.15}]
    set xr [expr {$strip eq "source" ? $xs : $xd}]
    riser $xr $yc $net
    set side [expr {$xr < $x ? 1 : -1}]
    gate_riser $x $yg [expr {$dx * $side}] 1 pdb
}

#------------------------------------------------------------------ input pair
# Common centroid D A B B A D at 1.6 um pitch, centred on x = 4.0. M1 is A and
# M2 is B, each as two 5 um fingers. The end dummies have drain, gate and
# source on cs, and the pair's n-well is tied to cs at the top.
set x 0.0
foreach {instance gate drain} {dl "" "" m1a inp d1 m2a inm d2 m2b inm d2 m1b inp d1 dr "" ""} {
    if {$gate eq ""} {
        lassign [device $pmos $instance $x $gate_p 5 0.5 0 {viasrc 0 viadrn 0}] xd xs yc yd
        to_rail $xd $yc $cs_rail
        to_rail $xs $yc $cs_rail
        layout::paint metal1 [expr {$x - 0.1}] [expr {$gate_p - 0.08}] [expr {$xs + 0.13}] [expr {$gate_p + 0.08}]
        layout::paint metal1 [expr {$xs - 0.13}] [expr {$gate_p - 0.08}] [expr {$xs + 0.13}] [expr {$yd + 0.3}]
    } else {
        lassign [device $pmos $instance $x $gate_p 5 0.5 0 {viasrc 100}] xd xs yc
        riser $xd $yc $drain
        riser $xs $yc cs
        gate_riser $x $gate_p 0 -1 $gate 0.23
        to_rail $xs $yc $cs_rail
    }
    set x [expr {$x + 1.6}]
}
layout::paint nwell        -1.1  1.0  9.1  7.9
layout::paint metal1       -0.7  [lindex $cs_rail 0] 8.7 [lindex $cs_rail 1]
layout::paint nsubdiff     -0.6  7.1  8.6  7.5
layout::paint nsubdiffcont -0.4  7.2  8.4  7.4

#------------------------------------------------------------------ tail
# Ten fingers of 2 um. The even strips are drains on cs, the odd ones sources
# on vdd, and one Metal1 bar joins the gate contacts.
set x_tail 16.0
set yc [expr {$gate_p + 0.22 + 1.0}]
put $pmos mt $x_tail [expr {$yc - 0.095}] 0 {w 2 l 0.5 nf 10 topc 0 botc 1 viagate 0 viasrc 0}

for {set strip 0} {$strip <= 10} {incr strip} {
    set xs [expr {$x_tail - 4.4 + 0.88 * $strip}]
    if {$strip % 2 == 0} {
        riser $xs $yc cs
    } else {
        to_rail $xs $yc $vdd_rail
    }
}
layout::paint metal1 [expr {$x_tail - 4.19}] [expr {$gate_p - 0.08}] [expr {$x_tail + 4.19}] [expr {$gate_p + 0.08}]
gate_riser [expr {$x_tail - 3.52}] $gate_p 0 -1 ibias 0.145

#------------------------------------------------------------------ bias, sleep inverter, second stage pull-ups
set rail $vdd_rail
rail_device $pmos mb  21.6 2   0.5  0 ibias ibias $rail
rail_device $pmos mbu 23.1 0.5 0.13 0 ibias pdb   $rail
rail_device $pmos mpd 24.4 0.5 0.13 0 pdb   pd    $rail
lassign [rail_device $pmos m9 25.975 1.5 0.13 0 "" "" $rail] x_e y_e
rail_device $pmos m10 27.635 1.5  0.13 0 o2 "" $rail
rail_device $pmos m11 28.75  0.75 0.13 1 f  o2 $rail "" 0.45
rail_device $pmos mpo 30.0   1.5  0.13 1 out   f  $rail "" 0.45

# e needs no bar. The gates of M9 and M10 are joined on Metal1 along the
# gate line, and M9's drain drops on Metal2 straight to M7's drain.
layout::paint metal1 [expr {$x_e - 0.145}] [expr {$gate_p - 0.445}] 27.765 [expr {$gate_p + 0.08}]
via via1 $x_e [expr {$gate_p - 0.3}]

layout::paint nwell         11.0  1.0  31.0  4.9
layout::paint metal1        11.0  [lindex $vdd_rail 0] 31.0 [lindex $vdd_rail 1]
layout::paint nsubdiff      11.4  4.1  30.6  4.5
layout::paint nsubdiffcont  11.6  4.2  30.4  4.4

#------------------------------------------------------------------ loads
# Mirror-symmetric about the pair's centre line, M3 M5 MZ1 MZ1D | MZ2D MZ2 M6
# M4, with the right half flipped. The sleep dummies carry their Via1 on the
# source strip so that their risers miss the pair's drain risers above.
set rail $vss_rail
rail_device $nmos m3  -0.75 2 0.5  0 d1 d1 $rail
rail_device $nmos m5   0.75 1 0.5  0 d1 d2 $rail
rail_device $nmos mz1  2.05 0.3 0.13 0 d1 pd $rail
rail_device $nmos mz2  5.95 0.3 0.13 1 d2 pd $rail
rail_device $nmos m6   7.25 1 0.5  1 d2 d1 $rail
rail_device $nmos m4   8.75 2 0.5  1 d2 d2 $rail

# MZ1D sits 0.15 um right of symmetry so that its pdb riser clears M2A's
# d2 riser, which runs down past the pdb bar.
dummy mz1d 3.5  0.3 0 d1 {viasrc 100 viadrn 0} source
dummy mz2d 4.65 0.3 1 d2 {viasrc 100 viadrn 0} source

#------------------------------------------------------------------ sleep inverter pull-down
rail_device $nmos mnd 18.8 0.3 0.13 0 pdb pd $rail

#------------------------------------------------------------------ second stage, pull-downs
# Each drain lies under the drain of its PMOS, so that one Metal2 line joins
# them. The gate vias of M8, MPO and MNO are set off by dx to keep d1 off o2
# and f off out. M7's gate and M12's gate drop to the d2 bar below them.
lassign [rail_device $nmos m7 25.28 2.4 0.5 1 "" d2 $rail $gate_c] x_m7 y_m7
vwire metal2 $x_e $y_m7 $y_e
rail_device $nmos m8  26.94  2.4 0.5  1 o2  d1 $rail $gate_c 0.3
rail_device $nmos m12 28.565 1.2 0.5  1 f   d2 $rail $gate_c
rail_device $nmos mno 30.0   0.4 0.13 1 out f  $rail $gate_c 0.45

# The sleep devices of o2 hang on its Metal2 line between the rows, MZOD
# above MZO, whose gate via lands on the pd bar itself. MZO's source joins
# M12's on its way to the rail.
dummy mzod 27.665 0.15 0 o2 {viasrc 0} drain -1.5 0.6
rail_device $nmos mzo 27.635 0.3 0.13 0 "" pd $rail -3.9
layout::paint metal1 27.76 -6.3 28.205 -5.7

layout::paint metal1       -1.6  [lindex $vss_rail 0] 31.0 [lindex $vss_rail 1]
layout::paint psubdiff     -1.4  -11.3  30.8 -10.9
layout::paint psubdiffcont -1.2  -11.2  30.6 -11.0

#------------------------------------------------------------------ channel
# Each bar runs between its outermost risers; the inputs are carried to the
# left edge and the output to the right edge, over the core's Via3 at 30.0.
lset reach(inp) 0 -1.6
lset reach(inm) 0 -1.6
lset reach(out) 0 29.745
lset reach(out) 1 31.0
foreach net [array names bar] {
    lassign $reach($net) low high
    layout::paint metal3 [expr {$low - 0.2}] [expr {$bar($net) - 0.15}] \
        [expr {$high + 0.2}] [expr {$bar($net) + 0.15}]
}

#------------------------------------------------------------------ ports
proc bar_pin {net x index} {
    global bar
    layout::pin metal3 $x [expr {$bar($net) - 0.15}] [expr {$x + 0.4}] [expr {$bar($net) + 0.15}] $net $index
}
bar_pin inp   -1.8 1
bar_pin inm   -1.8 2
bar_pin out   30.8 3
bar_pin ibias [expr {[lindex $reach(ibias) 0] - 0.2}] 4
bar_pin pd    [expr {[lindex $reach(pd) 0] - 0.2}] 5
layout::pin metal1 30.0 [lindex $vdd_rail 0] 31.0 [lindex $vdd_rail 1] vdd 6
layout::pin metal1 -1.6 [lindex $vss_rail 0] -0.6 [lindex $vss_rail 1] vss 7

layout::finish
