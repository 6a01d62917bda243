#-------------------------------------------------------------------------------
# level_shifter.tcl    Cross-coupled 1.2 V to VDDH shifter, mirrored halves
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
drc off
snap internal
cellname rename (UNNAMED) level_shifter

proc pad {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Metal1 up to a Metal3 track. The Metal2 landing is drawn tall enough for
# the minimum area of an isolated piece (M2.d).
proc stack {x y} {
    pad {metal1 metal3} $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via1 $x $y
    cut via2 $x $y
}

#------------------------------------------------------------------ floorplan
# Columns: the input inverter on the centre line, the pull-down and cascode
# stack at c3, the output inverter at c6 and the keeper MN8 at c8 on the b
# side. Rows: lv NMOS tops on y1, the lv PMOS bottom on yl, hv NMOS tops on
# y2 and hv PMOS bottoms on y3. Tracks a and b cross on Metal3.
set left   -5.66
set right   6.74
set height 15.63
set c3      2.65
set c6      4.5
set c8      5.9
set y1      3.9
set yl      4.7
set y2      10.2
set y3      12.2
set track(a) 10.95
set track(b) 11.5

set lvn {l 0.13 botc 0 topc 1}
set lvp {l 0.13 botc 1 topc 0}
set hvn {l 0.45 botc 0 topc 1}
set hvp {l 0.4  botc 1 topc 0}

#------------------------------------------------------------------ input inverter
device sg13_lv_nmos mn1 0 [expr {$y1 - 0.5}] [list w 1 nf 1 {*}$lvn]
device sg13_lv_pmos mp1 0 [expr {$yl + 1.0}] [list w 2 nf 1 {*}$lvp]

rect nwell  -1.0 [expr {$yl - 0.31}] 1.0 7.7
rect nsd    -0.7 7.1  0.7 7.46
rect nsc    -0.6 7.2  0.6 7.36
rect metal1 -0.6 7.13 0.6 7.43

rect metal1 -0.385 0.3 -0.125 [expr {$y1 - 0.93}]
rect metal1 -0.385 [expr {$yl + 1.93}] -0.125 7.3
rect metal1 -0.15 [expr {$y1 + 0.14}] 0.15 [expr {$yl - 0.14}]
rect poly   -0.15 [expr {$y1 + 0.30}] 0.15 [expr {$yl - 0.30}]
cut via1 0.255 3.6
cut via1 0.255 4.95
rect metal2 0.125 3.45 0.385 5.1

# vdd runs up the centre to the cascode gates
rect metal1 -0.15 7.13 0.15 10.5
rect metal1 [expr {-$c3 - 0.62}] 10.34 [expr {$c3 + 0.62}] 10.5

#------------------------------------------------------------------ halves
# Side -1 is the a half (MN2 MN3 MP2 MP4 MN6), side +1 the b half
# (MN4 MN5 MP3 MP5 MN7).
foreach side {-1 1} own {a b} other {b a} \
        pulldown {mn2 mn4} cascode {mn3 mn5} load {mp2 mp3} \
        outp {mp4 mp5} outn {mn6 mn7} {
    set x3 [expr {$side * $c3}]
    set x6 [expr {$side * $c6}]

    device sg13_lv_nmos $pulldown $x3 [expr {$y1 - 1.5}] [list w 3 nf 2 {*}$lvn]
    device sg13_hv_nmos $cascode  $x3 [expr {$y2 - 2.5}] [list w 5 nf 2 {*}$hvn]
    device sg13_hv_pmos $load [expr {$side * ($c3 - 0.39)}] [expr {$y3 + 0.3}] \
        [list w 0.6 nf 1 {*}$hvp]
    device sg13_hv_nmos $outn $x6 [expr {$y2 - 0.5}] [list w 1 nf 1 {*}$hvn]
    device sg13_hv_pmos $outp $x6 [expr {$y3 + 1.0}] [list w 2 nf 1 {*}$hvp]

    # pull-down sources and gate bar
    foreach dx {-0.51 0.51} {
        set x [expr {$x3 + $dx}]
        rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 0.97
    }
    rect metal1 [expr {$x3 - 0.385}] [expr {$y1 + 0.14}] [expr {$x3 + 0.385}] [expr {$y1 + 0.30}]

    # pull-down drain to the cascode sources
    cut via1 $x3 3.6
    rect metal2 [expr {$x3 - 0.13}] 3.45 [expr {$x3 + 0.13}] 4.88
    rect metal2 [expr {$x3 - 0.96}] 4.62 [expr {$x3 + 0.96}] 4.88
    foreach dx {-0.83 0.83} {
        set x [expr {$x3 + $dx}]
        cut via1 $x 5.45
        rect metal2 [expr {$x - 0.13}] 4.62 [expr {$x + 0.13}] 5.6
    }

    # cascode drain to the load drain, onto its own track
    cut via1 $x3 9.95
    cut via1 $x3 12.5
    rect metal2 [expr {$x3 - 0.13}] 9.8 [expr {$x3 + 0.13}] 12.65
    pad metal3 $x3 $track($own)
    cut via2 $x3 $track($own)

    # load source, and its gate from the other track
    set xs [expr {$side * ($c3 - 0.78)}]
    rect metal1 [expr {$xs - 0.13}] 12.73 [expr {$xs + 0.13}] 14.83
    set xg [expr {$side * ($c3 - 0.95)}]
    set xl [expr {$side * ($c3 - 0.39)}]
    rect metal1 [expr {min($xg, $xl) - 0.18}] 11.9 [expr {max($xg, $xl) + 0.18}] 12.06
    pad {metal1 metal2} $xg 11.9
    cut via1 $xg 11.9
    rect metal2 [expr {$xg - 0.15}] $track($other) [expr {$xg + 0.15}] 11.9
    pad {metal2 metal3} $xg $track($other)
    cut via2 $xg $track($other)

    # output inverter
    set xi [expr {$x6 - $side * 0.415}]
    rect metal1 [expr {$xi - 0.13}] 0.3 [expr {$xi + 0.13}] [expr {$y2 - 0.93}]
    set xi [expr {$x6 - $side * 0.39}]
    rect metal1 [expr {$xi - 0.13}] [expr {$y3 + 1.93}] [expr {$xi + 0.13}] 14.83
    set xv [expr {$x6 - $side * 0.2}]
    rect metal1 [expr {min($x6 + $side * 0.15, $xv - $side * 0.15)}] [expr {$y2 + 0.14}] \
        [expr {max($x6 + $side * 0.15, $xv - $side * 0.15)}] [expr {$y3 - 0.14}]
    stack $xv $track($own)
    set xn [expr {$x6 + $side * 0.415}]
    set xp [expr {$x6 + $side * 0.39}]
    set xo [expr {$x6 + $side * 0.40}]
    cut via1 $xn 9.95
    cut via1 $xp [expr {$y3 + 0.25}]
    rect metal2 [expr {$xo - 0.13}] 9.8 [expr {$xo + 0.13}] [expr {$y3 + 0.4}]
}

#------------------------------------------------------------------ inner wiring
# in drives the left pull-down directly; inb reaches the right one on Metal2
rect metal1 [expr {-$c3 - 0.385}] [expr {$y1 + 0.14}] 0.13 [expr {$y1 + 0.30}]
rect metal1 [expr {$c3 - 0.75}] [expr {$y1 + 0.14}] [expr {$c3 - 0.385}] [expr {$y1 + 0.30}]
pad {metal1 metal2} [expr {$c3 - 0.6}] 4.2
cut via1 [expr {$c3 - 0.6}] 4.2
rect metal2 0.125 4.07 [expr {$c3 - 0.6}] 4.33

#------------------------------------------------------------------ keeper
device sg13_hv_nmos mn8 $c8 [expr {$y2 - 0.5}] [list w 1 nf 1 {*}$hvn]
rect metal1 [expr {$c8 - 0.545}] 0.3 [expr {$c8 - 0.285}] [expr {$y2 - 0.93}]
rect metal1 [expr {$c8 - 0.35}] [expr {$y2 + 0.14}] [expr {$c8 + 0.05}] [expr {$track(a) + 0.15}]
stack [expr {$c8 - 0.2}] $track(a)
cut via1 [expr {$c8 + 0.415}] 9.95
rect metal2 [expr {$c8 + 0.285}] 9.8 [expr {$c8 + 0.545}] [expr {$track(b) + 0.15}]
pad metal3 [expr {$c8 + 0.415}] $track(b)
cut via2 [expr {$c8 + 0.415}] $track(b)

#------------------------------------------------------------------ tracks
rect metal3 [expr {-$c6 + 0.2}] [expr {$track(a) - 0.13}] [expr {$c8 - 0.2}] [expr {$track(a) + 0.13}]
rect metal3 [expr {-$c3 + 0.95}] [expr {$track(b) - 0.13}] [expr {$c8 + 0.415}] [expr {$track(b) + 0.13}]

#------------------------------------------------------------------ wells, taps and rails
set wellx [expr {$c6 + 1.16}]
rect nwell  [expr {-$wellx}] [expr {$y3 - 0.62}] $wellx $height
rect hvnsd  [expr {-$wellx + 0.62}] 14.65 [expr {$wellx - 0.62}] 15.01
rect hvnsc  [expr {-$wellx + 0.72}] 14.75 [expr {$wellx - 0.72}] 14.91
rect psd    [expr {$left + 0.1}] 0.12 [expr {$right - 0.1}] 0.48
rect psc    [expr {$left + 0.2}] 0.22 [expr {$right - 0.2}] 0.38
rect metal1 $left 0     $right 0.6
rect metal1 $left 14.58 $right 15.08

#------------------------------------------------------------------ ports
pin metal1 -1.0 [expr {$y1 + 0.14}] -0.6 [expr {$y1 + 0.30}] in 1
pin metal2 [expr {-$c6 - 0.53}] [expr {$y3 - 0.8}] [expr {-$c6 - 0.27}] [expr {$y3 - 0.3}] out 2
pin metal2 [expr {$c6 + 0.27}] [expr {$y3 - 0.8}] [expr {$c6 + 0.53}] [expr {$y3 - 0.3}] outb 3
pin metal1 -0.15 8.0 0.15 9.0 vdd 4
pin metal1 $left 14.58 $right 15.08 vddh 5
pin metal1 $left 0 $right 0.6 vss 6

#------------------------------------------------------------------ output
write_cell level_shifter
