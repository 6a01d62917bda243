#-------------------------------------------------------------------------------
# bbm.tcl    Break-before-make gates, one PMOS row over one NMOS row
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
drc off
snap internal
cellname rename (UNNAMED) bbm

#------------------------------------------------------------------ floorplan
# Fifteen gate columns at a 1.4 um pitch, the ors1 and ost1 gates left of
# the centre line and ost2 and ors2 right of it, each with its fst input
# facing the centre. NMOS diffusion tops sit on yn, PMOS bottoms on yp, and
# the eight inputs cross the channel between them on five Metal3 tracks.
set pitch  1.4
set first  1.16
set yn     3.1
set yp     6.4
set height 10.83
set width  21.6

#    gate  PMOS             NMOS             gate via offset
set columns {
    r     {mp9  2 ors1 vddh}  {mn11 1   r1n  vss}   0
    sb    {mp10 2 vddh r1a}   {mn9  1   ors1 r1n}   0
    fst1  {mp11 2 r1a  ors1}  {mn10 1   r1n  ors1} -0.2
    frs1  {mp3  2 o1a  o1b}   {mn3  1   o1n  ost1}  0
    s     {mp2  2 o1b  vddh}  {mn2  1   ost1 o1n}   0
    r     {mp1  2 vddh o1a}   {mn4  1   o1n  vss}   0
    fst2  {mp4  2 o1a  ost1}  {mn1  2   vss  ost1} -0.2
    fst1  {mp8  3 ost2 o2c}   {mn7  2   ost2 vss}   0.2
    frs2  {mp7  3 o2c  o2b}   {mn8  2   vss  ost2}  0
    sb    {mp6  3 o2b  o2a}   {mn5  1   ost2 vss}   0
    rb    {mp5  3 o2a  vddh}  {mn6  1   vss  ost2}  0
    fst2  {mp14 2 ors2 r2a}   {mn12 2   ors2 vss}   0.2
    s     {mp12 2 r2a  vddh}  {mn13 1   ors2 r2n}   0
    r     {mp13 2 vddh r2a}   {mn14 1   r2n  vss}   0
    rb    {}                  {mn15 0.5 vss  r2n}   0
}

array set track [list \
    r    [expr {$yn + 0.65}] \
    sb   [expr {$yn + 1.15}] rb   [expr {$yn + 1.15}] \
    s    [expr {$yn + 1.65}] \
    frs1 [expr {$yn + 2.15}] fst2 [expr {$yn + 2.15}] \
    fst1 [expr {$yn + 2.65}] frs2 [expr {$yn + 2.65}]]

proc column {index} {
    expr {$::first + $::pitch * $index}
}

# strip x of column index and side L or R
proc strip {index side type} {
    set half [expr {$type eq "n" ? 0.415 : 0.39}]
    expr {[column $index] + ($side eq "L" ? -$half : $half)}
}

#------------------------------------------------------------------ devices and gates
set index 0
foreach {gate pmos nmos offset} $columns {
    set x [column $index]
    lassign $nmos name w left right
    device sg13_hv_nmos $name $x [expr {$yn - $w / 2.0}] [list w $w l 0.45 nf 1 botc 0 topc 1]
    set bottom($index) [expr {$yn - $w + 0.07}]
    set nets(n,$index,L) $left
    set nets(n,$index,R) $right
    set top [expr {$yp - 0.14}]
    if {$pmos ne ""} {
        lassign $pmos name w left right
        device sg13_hv_pmos $name $x [expr {$yp + $w / 2.0}] [list w $w l 0.4 nf 1 botc 1 topc 0]
        set ptop($index) [expr {$yp + $w - 0.07}]
        set nets(p,$index,L) $left
        set nets(p,$index,R) $right
    } else {
        set top [expr {$track($gate) + 0.15}]
    }

    # gate line and its via stack onto the input track
    set xv [expr {$x + $offset}]
    rect metal1 [expr {min($x, $xv) - 0.15}] [expr {$yn + 0.14}] [expr {max($x, $xv) + 0.15}] $top
    set y $track($gate)
    rect metal1 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$xv - 0.15}] [expr {$y - 0.25}] [expr {$xv + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
    cut via1 $xv $y
    cut via2 $xv $y
    lappend taps($gate) $xv
    incr index
}
set count $index

#------------------------------------------------------------------ input tracks
# frs1 and frs2 reach one gate each; their pieces are stretched to the
# minimum Metal3 area (M3.d).
set inputs {s sb r rb fst1 fst2 frs1 frs2}
foreach net $inputs {
    set xs [lsort -real $taps($net)]
    set x1 [expr {min([lindex $xs 0] - 0.15, [lindex $xs end] - 0.5)}]
    set x2 [expr {max([lindex $xs end] + 0.15, [lindex $xs 0] + 0.5)}]
    set y $track($net)
    rect metal3 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    set span($net) [list $x1 $x2]
}

#------------------------------------------------------------------ rails and bridges
for {set index 0} {$index < $count} {incr index} {
    foreach side {L R} {
        set x [strip $index $side n]
        if {$nets(n,$index,$side) eq "vss"} {
            rect metal1 [expr {$x - 0.13}] 0.35 [expr {$x + 0.13}] $bottom($index)
        }
        if {[info exists nets(p,$index,$side)] && $nets(p,$index,$side) eq "vddh"} {
            set x [strip $index $side p]
            rect metal1 [expr {$x - 0.13}] $ptop($index) [expr {$x + 0.13}] 10.05
        }
    }
    set next [expr {$index + 1}]
    if {$next == $count} continue
    set net $nets(n,$index,R)
    if {$net eq $nets(n,$next,L) && $net ne "vss"} {
        rect metal1 [strip $index R n] [expr {$yn - 0.65}] [strip $next L n] [expr {$yn - 0.35}]
    }
    if {[info exists nets(p,$next,L)]} {
        set net $nets(p,$index,R)
        if {$net eq $nets(p,$next,L) && $net ne "vddh"} {
            rect metal1 [strip $index R p] [expr {$yp + 1.4}] [strip $next L p] [expr {$yp + 1.7}]
        }
    }
}

#------------------------------------------------------------------ straps
# Metal2 across the rows, between strips of one net that are not neighbours.
# NMOS tracks lie 0.24 and 0.73 um under yn, the PMOS one 1 um above yp.
proc strap {type y ends} {
    set xs {}
    foreach end $ends {
        set index [string range $end 0 end-1]
        set side [string index $end end]
        set x [strip $index $side $type]
        cut via1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.13}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.13}]
}

set upper [expr {$yn - 0.24}]
set lower [expr {$yn - 0.73}]
strap n $upper {0L 1R}
strap n $lower {1L 2R}
strap n $upper {3L 4R}
strap n $lower {4L 6R}
strap n $upper {7L 8R 10R}
strap n $lower {11L 12L}
strap n $upper {13L 14R}
set middle [expr {$yp + 1.0}]
strap p $middle {0L 2R}
strap p $middle {3L 5R}
strap p $middle {12L 13R}

#------------------------------------------------------------------ outputs
# Each gate's output crosses the channel once, at its fst column.
set outputs {}
foreach {name index side from to} [list \
        ors1 2  R $lower  $middle \
        ost1 6  R $lower  [expr {$yp + 0.25}] \
        ost2 7  L $upper  [expr {$yp + 0.25}] \
        ors2 11 L $lower  [expr {$yp + 0.25}]] {
    set xn [strip $index $side n]
    set xp [strip $index $side p]
    set x [expr {($xn + $xp) / 2.0}]
    cut via1 $xp $to
    rect metal2 [expr {$x - 0.14}] [expr {$from - 0.13}] [expr {$x + 0.14}] [expr {$to + 0.15}]
    lappend outputs $name $x
}

#------------------------------------------------------------------ well, taps and rails
set wellx [expr {[column 13] + 1.16}]
rect nwell  0 [expr {$yp - 0.62}] $wellx $height
rect hvnsd  0.62 9.85 [expr {$wellx - 0.62}] 10.21
rect hvnsc  0.72 9.95 [expr {$wellx - 0.72}] 10.11
rect hvpsd  0.27 0.27 [expr {$width - 0.27}] 0.63
rect hvpsc  0.37 0.37 [expr {$width - 0.37}] 0.53
rect metal1 0 0    $width 0.7
rect metal1 0 9.78 $wellx 10.28

#------------------------------------------------------------------ ports
set index 1
foreach net $inputs {
    lassign $span($net) x1 x2
    set y $track($net)
    pin metal3 $x1 [expr {$y - 0.13}] [expr {$x1 + 0.3}] [expr {$y + 0.13}] $net $index
    incr index
}
set y [expr {($yn + $yp) / 2.0}]
foreach net {ost1 ost2 ors1 ors2} {
    set x [dict get $outputs $net]
    pin metal2 [expr {$x - 0.14}] [expr {$yp - 0.6}] [expr {$x + 0.14}] [expr {$yp - 0.3}] $net $index
    incr index
}
pin metal1 0 9.78 $wellx 10.28 vddh $index
pin metal1 0 0 $width 0.7 vss [incr index]

#------------------------------------------------------------------ output
write_cell bbm
