#-------------------------------------------------------------------------------
# flecam_core.tcl    Metering core: placed leaves and hand wiring
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
drc off
snap internal
cellname rename (UNNAMED) flecam_core

# Coordinates are those of the capacitor array. Path 2 is path 1 mirrored
# about the array's centre line; side 1 mirrors every x below.
set axis 203.84
set side 0

proc X {x} {
    global side axis
    expr {$side ? $axis - $x : $x}
}

proc R {layer x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc hw {layer x1 x2 y {w 0.3}} {
    R $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vw {layer x y1 y2 {w 0.3}} {
    R $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Leaf with its own origin at x y, mirrored on side 1.
proc put {leaf name x y} {
    global side
    box 0 0 0 0
    if {$side} {
        getcell $leaf h child 0 0 parent 0 0
    } else {
        getcell $leaf child 0 0 parent 0 0
    }
    identify $name
    set x [X $x]
    move [expr {$x < 0 ? "w" : "e"}] [expr {abs($x)}]um
    move [expr {$y < 0 ? "s" : "n"}] [expr {abs($y)}]um
    select clear
}

# Via stack between two metals at one point. TopVia1 gets the island of
# Metal5 and the TopMetal1 width of the toggle's capacitor tap.
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
proc stack {x y from to {hx 0.19} {hy 0.19}} {
    global metals
    set first [lsearch $metals $from]
    set last  [lsearch $metals $to]
    set x [X $x]
    set s 0
    for {set i $first} {$i <= $last} {incr i} {
        set metal [lindex $metals $i]
        if {$metal eq "metal6"} {
            lassign {0.82 0.82} wx wy
        } elseif {$metal eq "metal5" && $last == 5} {
            lassign {0.9 0.9} wx wy
        } else {
            lassign [list $hx $hy] wx wy
        }
        rect $metal [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
        if {$i < $last} {
            set cut [expr {$i == 4 ? 0.31 : 0.1}]
            rect via[expr {$i + 1}] [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# Via3 onto a thin Metal3 bar of a leaf, which takes no wider pad.
proc land {x y} {
    set x [X $x]
    rect via3   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

#------------------------------------------------------------------ capacitor array
box 0 0 0 0
getcell capacitor_array child 0 0 parent 0 0
identify xcap
select clear

#------------------------------------------------------------------ paths
foreach side {0 1} {
    set k [expr {$side + 1}]

    # leaves
    put switch_reset   xrs$k     6.8   -16.2
    put sense_resistor xsense$k  18.12 -16.6
    put switch_steer   xst$k     25.84 -17.2
    put comparator     xcmp$k    38.08 -16.3
    put clamp          xclamp$k  -34.4 -8.15

    # plate: trunk down to a stack, then RS and the resistor on Metal2
    R metal6 19.64 -19.82 22.64 -3.4
    stack 21.14 -19.0 metal2 metal6
    vw metal2 21.14 -19.19 -15.21 0.6
    hw metal2 14.44 21.44 -17.0 0.4

    # sensed node: clamp, resistor, ST and comparator input on Metal3
    hw metal3 -8.0 35.2 -9.4 0.4
    stack 29.5 -9.4 metal2 metal3
    vw metal3 21.14 -11.52 -9.4 0.4
    stack 21.14 -11.52 metal2 metal3
    R metal3 34.8 -16.45 35.2 -9.2
    R metal3 34.8 -16.45 36.68 -16.15

    # return node onto the Metal5 bus
    stack 29.0 -18.0 metal2 metal5

    # gate risers up to the tracks: ST gn and gp, RS gn and gp
    foreach {x w track} {27.64 0.4 -5.0  32.11 0.36 -5.8  9.43 0.4 -6.6  14.73 0.36 -7.4} {
        vw metal1 $x -8.8 [expr {$track + 0.19}] $w
        stack $x $track metal1 metal3
    }

    # vddh: PMOS rings of ST and RS, up to the driver row rail
    R metal1 32.93 -13.8 34.7 -13.5
    stack 34.5 -13.65 metal1 metal2
    R metal2 34.3 -13.65 34.7 -8.0
    R metal1 15.55 -13.3 16.3 -13.0
    stack 16.1 -13.15 metal1 metal2
    R metal2 15.9 -13.15 16.3 -8.0
    hw metal2 15.9 77.2 -8.2 0.4
    vw metal2 77.0 -10.0 -8.0 0.4
    stack 77.0 -9.83 metal1 metal2

    # vss: spine onto the array's Metal5 sheet, clamp, rings, RS source
    R metal1 3.0 -25.15 4.0 -2.0
    stack 3.5 -2.5 metal1 metal5
    R metal1 -6.4 -25.15 3.0 -24.15
    R metal1 4.0 -13.0 7.34 -12.7
    R metal2 3.3 -9.6 8.6 -9.2
    stack 3.5 -9.4 metal1 metal2
    R metal1 3.0 -21.0 35.9 -20.2
    R metal1 18.5 -20.2 18.8 -16.06
    R metal1 24.7 -13.0 26.38 -12.7
    R metal1 24.7 -20.2 25.0 -12.7
    R metal1 35.5 -27.7 35.9 -20.2
    R metal1 35.5 -27.7 36.8 -27.1

    # comparator: reference, power-down, bias, supply and output
    land 39.68 -16.9
    vw metal4 39.68 -42.6 -16.9
    stack 39.68 -42.6 metal3 metal4
    land 51.73 -19.9
    vw metal4 51.73 -43.4 -19.9
    stack 51.73 -43.4 metal3 metal4
    land 55.96 -18.1
    vw metal4 55.96 -46.5 -18.1
    stack 66.0 -12.0 metal1 metal4
    vw metal4 66.0 -44.2 -12.0
    stack 66.0 -44.2 metal3 metal4
    land 68.08 -22.9
    vw metal4 68.08 -41.0 -22.9
    stack 68.08 -41.0 metal3 metal4
}
set side 0

#------------------------------------------------------------------ switching column
put driver        xdrs1      76.28  -19.9
put driver        xdst1      83.7   -19.9
put bbm           xbbm       91.12  -19.9
put driver        xdrs2      114.22 -19.9
put driver        xdst2      121.64 -19.9
put level_shifter xls_run    83.66  -39.53
put toggle        xtoggle    92.4   -35.1
put level_shifter xls_state  125.66 -39.53

# driver row rails across the gaps
R metal1 76.28 -19.9 127.56 -19.2
R metal1 76.28 -10.05 127.56 -9.62

# break-before-make outputs to the driver inputs
foreach {x y bbm} {75.78 -12.7 93.12  83.2 -13.3 101.09  113.72 -13.3 107.28} {
    R metal1 [expr {$x - 0.19}] -16.3 [expr {$x + 1.86}] -15.9
    R metal1 [expr {$x + 1.40}] -16.61 [expr {$x + 1.86}] -15.59
    stack $x -16.1 metal1 metal3
    vw metal3 $x -16.25 [expr {$y + 0.15}]
    hw metal3 $x $bbm $y
    stack $bbm $y metal2 metal3 0.1 0.15
}
R metal1 120.95 -16.3 123.0 -15.9
R metal1 122.54 -16.61 123.0 -15.59
stack 121.14 -16.1 metal1 metal3
vw metal3 121.14 -16.25 -12.55
stack 101.68 -13.3 metal2 metal3 0.1 0.15
vw metal3 101.68 -13.45 -12.55
hw metal3 101.68 121.14 -12.7

# driver outputs up to the gate tracks
foreach {x y} {79.24 -6.6  81.44 -7.4  86.66 -5.0  88.86 -5.8
               117.18 -6.6  119.38 -7.4  124.6 -5.0  126.8 -5.8} {
    stack $x -15.3 metal2 metal4
    vw metal4 $x -15.3 $y
    stack $x $y metal3 metal4
}

# gate tracks, each fed back into the break-before-make
foreach {x1 x2 y} {27.64 94.88 -5.0  32.11 88.86 -5.8  9.43 96.48 -6.6  14.73 81.44 -7.4
                   107.88 176.2 -5.0  126.8 171.73 -5.8  103.48 194.41 -6.6  119.38 189.11 -7.4} {
    hw metal3 $x1 $x2 $y
}
foreach {x y track} {94.88 -14.15 -5.0  96.48 -14.65 -6.6  103.48 -14.15 -6.6  107.88 -14.65 -5.0} {
    land $x $y
    vw metal4 $x $y $track
    stack $x $track metal3 metal4
}

# level shifter outputs into the break-before-make
foreach {shifter bbm y track} {78.76 92.28 -16.15 -22.3  88.56 106.28 -15.65 -23.1
                               120.76 109.08 -15.15 -20.7  130.56 104.88 -15.65 -21.5} {
    stack $shifter -29.63 metal2 metal4
    vw metal4 $shifter -29.63 $track
    stack $shifter $track metal3 metal4
    hw metal3 $shifter $bbm $track
    stack $bbm $track metal3 metal4
    vw metal4 $bbm $track $y
    land $bbm $y
}

#------------------------------------------------------------------ lower channel
# Comparator outputs, RUN and the toggle state to the shifters, VREF,
# power-down and vdd run on Metal3 under the toggle row.
hw metal3 68.08 95.32 -41.0
hw metal3 98.62 135.76 -41.0
hw metal3 82.87 94.22 -41.8
hw metal3 109.77 124.87 -41.8
hw metal3 39.68 164.16 -42.6
hw metal3 51.73 152.11 -43.4
hw metal3 64.0 137.84 -44.2

foreach {x y track} {95.32 -29.95 -41.0  98.62 -29.95 -41.0  94.22 -29.95 -41.8  109.77 -30.45 -41.8} {
    land $x $y
    vw metal4 $x $track $y
    stack $x $track metal3 metal4
}

# shifter inputs: Metal1 pad on the input bar
foreach x {82.87 124.87} {
    R metal1 [expr {$x - 0.19}] -35.6 [expr {$x + 0.19}] -35.22
    stack $x -35.41 metal1 metal4
    vw metal4 $x -41.8 -35.41
    stack $x -41.8 metal3 metal4
}

# vdd of the shifters and the toggle
foreach {x y} {83.66 -30.53  125.66 -30.53  92.7 -24.8} {
    stack $x $y metal1 metal4
    vw metal4 $x -44.2 $y
    stack $x -44.2 metal3 metal4
}

#------------------------------------------------------------------ supplies
# vddh on Metal2 from the pin to the driver row and the shifter rails
vw metal2 74.3 -46.5 -9.63 0.4
hw metal2 74.1 77.2 -9.83 0.4
hw metal2 74.1 78.7 -24.7 0.4
stack 78.5 -24.7 metal1 metal2
vw metal2 129.54 -24.9 -9.63 0.4
hw metal2 126.64 129.74 -9.83 0.4
stack 129.54 -24.7 metal1 metal2

# vss on Metal1 from the pin to the comparator, driver, shifter and toggle rails
R metal1 75.3 -46.5 75.7 -19.2
R metal1 75.3 -19.9 76.5 -19.2
R metal1 68.9 -27.7 75.7 -27.1
R metal1 75.3 -39.53 78.3 -38.93
R metal1 90.2 -39.53 91.6 -38.93
R metal1 91.0 -39.53 91.6 -34.5
R metal1 91.0 -35.1 92.6 -34.5
R metal1 117.8 -35.1 119.2 -34.5
R metal1 118.6 -39.53 119.2 -34.5
R metal1 118.6 -39.53 120.2 -38.93

# return node across both ST switches and down to its pin
hw metal5 29.0 174.84 -18.0 0.6
vw metal5 72.5 -46.5 -18.0 0.6

#------------------------------------------------------------------ pins
vw metal4 60.0 -46.5 -42.6
stack 60.0 -42.6 metal3 metal4
vw metal4 62.0 -46.5 -43.4
stack 62.0 -43.4 metal3 metal4
vw metal4 64.0 -46.5 -44.2
stack 64.0 -44.2 metal3 metal4
vw metal4 88.0 -46.5 -41.8
stack 88.0 -41.8 metal3 metal4
stack 100.56 -32.0 metal2 metal4
vw metal4 100.56 -46.5 -32.0

set bottom -46.5
foreach {name layer x w index} {ret metal5 72.5 0.6 1  vref metal4 60.0 0.3 2  ibias1 metal4 55.96 0.3 3
                                ibias2 metal4 147.88 0.3 4  run metal4 88.0 0.3 5  pd metal4 62.0 0.3 6
                                pkt metal4 100.56 0.3 7  vdd metal4 64.0 0.3 8  vddh metal2 74.3 0.4 9
                                vss metal1 75.5 0.4 10} {
    pin $layer [expr {$x - $w / 2.0}] $bottom [expr {$x + $w / 2.0}] [expr {$bottom + 0.5}] $name $index
}

write_cell flecam_core
