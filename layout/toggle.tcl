#-------------------------------------------------------------------------------
# toggle.tcl    Path toggle and PKT pulse, with delay resistor and MIM
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
drc off
snap internal
cellname rename (UNNAMED) toggle

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Places a kit device with the top of an NMOS bounding box, or the bottom of
# a PMOS one, at y. Both then have their gate contact on Metal1 between 0.07
# and 0.23 um inside that edge, whatever their width.
proc edge_device {generator name x y parameters} {
    box 0 0 0 0
    gencell sg13g2::$generator $name {*}$parameters guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dy [expr {[string match *nmos $generator] ? $y2 - $y : $y1 - $y}]
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y1 - $dy}]um
    select clear
}

#------------------------------------------------------------------ floorplan
# Sixteen gate columns, one PMOS over one NMOS each: the RUN inverter, the
# stateb and state gates, the PKT gate, the equality gate and the inverters
# of the delay line, whose resistor follows on the right. The MIM sits over
# the right-hand columns. Gate inputs cross the channel on five Metal3 tracks
# T1 to T5; Metal2 straps run in a zone under the NMOS (N1) and over the
# PMOS (P1, P2). The two keepers sit in line with a column whose gate they
# share, the NMOS one under the runb column and the PMOS one over the first
# run column.
set yn       3.0
set yp       6.3
set height   11.2
set width    25.6
set n1       1.0
set p1       9.2
set p2       9.7
set resistor 21.0
set legs     5
set leg      0.98
set rc       [expr {$resistor + $leg * ($legs - 1)}]
for {set k 1} {$k <= 5} {incr k} {
    set t($k) [expr {$yn + 0.15 + 0.5 * $k}]
}

#    gate    PMOS                     NMOS                     via   track
set columns {
    run      {mp1  0.6 0.13 vdd  runb}  {mn1  0.3  0.13 vss  runb}  -0.25 4
    run      {mp3  1   0.13 vdd  setp}  {mn3  1.5  0.13 vss  set1}   0    4
    cmp1     {mp2  1   0.13 setp vdd}   {mn2  1.5  0.13 set1 stateb}  0    4
    state    {mp4  1   0.13 stateb setp} {mn4 0.3  0.13 stateb vss}  0.25 3
    runb     {mp5  2.5 0.13 vdd  rst1}  {mn6  0.3  0.13 vss  state}   0    1
    cmp2     {mp6  2.5 0.13 rst1 rst2}  {mn5  0.8  0.13 state vss}   0    4
    stateb   {mp7  2.5 0.13 rst2 state} {mn7  0.3  0.13 vss  state}  -0.25 2
    equal    {mp16 1   0.13 pkt  pk1}   {mn15 0.5  0.13 pkt  vss}    0.25 4
    runb     {mp15 1   0.13 pk1  vdd}   {mn16 0.5  0.13 vss  pkt}     0    1
    delayb   {mp12 0.8 0.13 vdd  xp}    {mn12 0.5  0.13 vss  xn1}     0    5
    state    {mp11 0.8 0.13 xp   vdd}   {mn11 0.5  0.13 xn1  equal}   0    3
    stateb   {mp13 0.8 0.13 equal xp}   {mn13 0.5  0.13 equal xn2}   0.25 2
    delay    {mp14 0.8 0.13 xp   equal} {mn14 0.5  0.13 xn2  vss}     0    1
    delay    {mp10 0.6 0.13 vdd  delayb} {mn10 0.3 0.13 vss  delayb} -0.25 1
    rc       {mp9  1   0.5  vdd  delay} {mn9  0.15 0.5  vss  delay}  -0.25 5
    state    {mp8  0.5 0.13 vdd  drive} {mn8  0.3  0.13 vss  drive}  -0.25 3
}
set pitch {1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.1 1.3 1.3 0}

# Strip offset from the gate centre: l/2 + 0.19, and 0.47 on the 0.15 um
# NMOS, whose diffusion the generator widens for the contacts.
proc offset {w l} {
    expr {$w < 0.3 ? 0.47 : $l / 2.0 + 0.19}
}

#------------------------------------------------------------------ devices and gates
set x 0.72
set index 0
foreach {gate pmos nmos shift line} $columns {
    set column($index) $x
    lassign $nmos name w l left right
    edge_device sg13_lv_nmos $name $x [expr {$yn + 0.37}] [list w $w l $l nf 1 botc 0 topc 1]
    set half [offset $w $l]
    set strip(n,$index,L) [list [expr {$x - $half}] $left]
    set strip(n,$index,R) [list [expr {$x + $half}] $right]
    lassign $pmos name w l left right
    edge_device sg13_lv_pmos $name $x [expr {$yp - 0.37}] [list w $w l $l nf 1 botc 1 topc 0]
    set half [offset $w $l]
    set strip(p,$index,L) [list [expr {$x - $half}] $left]
    set strip(p,$index,R) [list [expr {$x + $half}] $right]
    set ptop($index) [expr {$yp + $w - 0.07}]

    # gate line and its via stack onto the input track
    set xv [expr {$x + $shift}]
    set y $t($line)
    rect metal1 [expr {$x - 0.15}] [expr {$yn + 0.14}] [expr {$x + 0.15}] [expr {$yp - 0.14}]
    rect metal1 [expr {min($x, $xv) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xv) + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$xv - 0.15}] [expr {$y - 0.25}] [expr {$xv + 0.15}] [expr {$y + 0.25}]
    square metal3 $xv $y 0.15
    square via1 $xv $y 0.1
    square via2 $xv $y 0.1
    lappend reach($gate) $xv
    set track($gate) $line

    set x [expr {$x + [lindex $pitch $index]}]
    incr index
}
set count $index

proc at {type index side} {
    lindex $::strip($type,$index,$side) 0
}

#------------------------------------------------------------------ rails and bridges
for {set index 0} {$index < $count} {incr index} {
    foreach side {L R} {
        lassign $strip(n,$index,$side) x net
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] [expr {$yn - 0.1}]
        }
        lassign $strip(p,$index,$side) x net
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.13}] [expr {$yp + 0.1}] [expr {$x + 0.13}] 10.3
        }
    }
    set next [expr {$index + 1}]
    if {$next == $count} continue
    foreach type {n p} y1 [list [expr {$yn - 0.4}] [expr {$yp + 0.1}]] {
        set net [lindex $strip($type,$index,R) 1]
        if {$net eq [lindex $strip($type,$next,L) 1] && $net ni {vss vdd}} {
            rect metal1 [expr {[at $type $index R] - 0.13}] $y1 \
                [expr {[at $type $next L] + 0.13}] [expr {$y1 + 0.3}]
        }
    }
}

#------------------------------------------------------------------ straps
# A strip reaches its strap track through a Metal1 stub.
proc strap {type y ends} {
    set xs {}
    foreach end $ends {
        set index [string range $end 0 end-1]
        set x [at $type $index [string index $end end]]
        if {$type eq "n"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$::yn - 0.1}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$::yp + 0.1}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        }
        square metal1 $x $y 0.15
        square via1 $x $y 0.1
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.13}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.13}]
}

strap n $n1 {5L 6R}
strap n $n1 {7L 8R}
strap p $p1 {2L 3R}
strap p $p1 {10L 11R}
strap p $p2 {11L 12R}

#------------------------------------------------------------------ keepers
# Each keeper takes its gate from the poly of the column above or below it,
# and its left strip lands on that column's supply stub. Its right strip,
# 0.285 um from the gate, reaches the stack node on Metal2. The straps above
# keep off the strips that the keepers' stubs would cross.
proc centre_device {generator name x y parameters} {
    box 0 0 0 0
    gencell sg13g2::$generator $name {*}$parameters guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

#   device        name  column  y    poly link   stack node
foreach {generator name index y link node} {
    sg13_lv_nmos  mn17  4       2.1  {2.3 2.6}   {1 R}
    sg13_lv_pmos  mp17  1       7.9  {7.4 7.7}   {4 R}
} {
    set x $column($index)
    centre_device $generator $name $x $y {w 0.15 l 0.13 nf 1}
    lassign $link y1 y2
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
    set type [string index $generator 8]
    set xs [lsort -real [list [expr {$x + 0.285}] [at $type {*}$node]]]
    foreach xc $xs {
        square metal1 $xc $y 0.15
        square via1 $xc $y 0.1
    }
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.13}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.13}]
}

#------------------------------------------------------------------ outputs
# Every gate output crosses the channel once, and lands on its own input
# track where it drives other gates.
foreach {net index side} {
    runb 0 R   stateb 3 L   state 6 R   pkt 7 L   equal 11 L
    delayb 13 R   delay 14 R   drive 15 R
} {
    set xn [at n $index $side]
    set xp [at p $index $side]
    set x [expr {($xn + $xp) / 2.0}]
    foreach xc [list $xn $xp] y [list [expr {$yn - 0.25}] [expr {$yp + 0.25}]] {
        square metal1 $xc $y 0.15
        square via1 $xc $y 0.1
    }
    rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.4}] [expr {$x + 0.13}] [expr {$yp + 0.4}]
    set crossing($net) $x
    if {$net eq "pkt"} continue
    if {$net eq "drive"} {
        set track(drive) 4
        lappend reach(drive) $resistor
    }
    set y $t($track($net))
    square metal3 $x $y 0.15
    square via2 $x $y 0.1
    lappend reach($net) $x
}

#------------------------------------------------------------------ input tracks
# Pieces that reach a single gate are stretched to the Metal3 minimum area.
lappend reach(rc) $rc
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set x1 [expr {min([lindex $xs 0] - 0.15, [lindex $xs end] - 0.5)}]
    set x2 [expr {max([lindex $xs end] + 0.15, [lindex $xs 0] + 0.5)}]
    set y $t($track($net))
    rect metal3 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    set span($net) [list $x1 $x2]
}

#------------------------------------------------------------------ delay resistor
# rppd 0.5 x 44 um as five straight 8.8 um legs joined in series by Metal1 at
# alternate ends, so that no bend is drawn in the poly. The legs' heads carry
# Metal1 only (vias 0).
set bottom 0.92
set body   [expr {$bottom + 0.43}]
box [expr {$resistor - 0.25}]um ${bottom}um [expr {$resistor - 0.25}]um ${bottom}um
gencell sg13g2::rppd r1 w 0.5 l 8.8 nx $legs snake 0 guard 0 bar 0 vias 0
set low  [expr {$body - 0.28}]
set high [expr {$body + 8.8 + 0.28}]
for {set k 0} {$k < $legs - 1} {incr k} {
    set x [expr {$resistor + $leg * $k}]
    set y [expr {$k % 2 == 0 ? $high : $low}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + $leg + 0.23}] [expr {$y + 0.13}]
}

# Magic leaves EXTBlock out of the GDS for rppd, so it is given as a mask
# hint of the top cell (in um), 0.18 um around the resistor's poly.
set hint [list [expr {$resistor - 0.43}] [expr {$bottom - 0.18}] \
    [expr {$rc + 0.43}] [expr {$body + 8.8 + 0.61}]]
property MASKHINTS_EXTBLOCK $hint

# drive down to the first leg, rc up to the last
rect metal3 [expr {$resistor - 0.13}] $low [expr {$resistor + 0.13}] $t(4)
rect metal3 [expr {$rc - 0.13}] $t(5) [expr {$rc + 0.13}] $high
foreach x [list $resistor $rc] y [list $low $high] {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    square metal2 $x $y 0.19
    square metal3 $x $y 0.15
    square via1 $x $y 0.1
    square via2 $x $y 0.1
}

#------------------------------------------------------------------ capacitor
# Bottom plate on vss through a stack from the rail; top plate on rc through
# TopMetal1 and an island of Metal5 beside the plate.
set capx 6.5
box ${capx}um 0um ${capx}um 0um
gencell sg13g2::cap_cmim c1 w 10 l 10
set xs 5.6
rect metal5 5.2 0 [expr {$capx + 0.1}] 0.6
foreach {layer half} {via1 0.1 via2 0.1 via3 0.1 via4 0.1 metal2 0.19 metal3 0.19 metal4 0.19} {
    square $layer $xs 0.3 $half
}
set island 19.0
set y $t(5)
rect metal5 [expr {$island - 0.9}] [expr {$y - 0.9}] [expr {$island + 0.9}] [expr {$y + 0.9}]
rect metal6 15.5 [expr {$y - 0.82}] [expr {$island + 0.82}] [expr {$y + 0.82}]
square via5 $island $y 0.31
foreach {layer half} {via3 0.1 via4 0.1 metal4 0.19} {
    square $layer $island $y $half
}

#------------------------------------------------------------------ well, taps and rails
set wellx [expr {$column(15) + 0.8}]
rect nwell  0 [expr {$yp - 0.31}] $wellx 10.7
rect nsd    0.3 10.1 [expr {$wellx - 0.3}] 10.46
rect nsc    0.4 10.2 [expr {$wellx - 0.4}] 10.36
rect metal1 0 10.1 $wellx 10.5
rect psd    0.1 0.12 [expr {$width - 0.1}] 0.48
rect psc    0.2 0.22 [expr {$width - 0.2}] 0.38
rect metal1 0 0 $width 0.6

#------------------------------------------------------------------ ports
set index 1
foreach net {cmp1 cmp2 run} {
    lassign $span($net) x1 x2
    set y $t($track($net))
    pin metal3 $x1 [expr {$y - 0.13}] [expr {$x1 + 0.3}] [expr {$y + 0.13}] $net $index
    incr index
}
foreach net {state stateb} {
    lassign $span($net) x1 x2
    set y $t($track($net))
    pin metal3 $x1 [expr {$y - 0.13}] [expr {$x1 + 0.3}] [expr {$y + 0.13}] $net $index
    incr index
}
set x $crossing(pkt)
pin metal2 [expr {$x - 0.13}] [expr {$yp - 0.6}] [expr {$x + 0.13}] [expr {$yp - 0.4}] pkt $index
pin metal1 0 10.1 $wellx 10.5 vdd [incr index]
pin metal1 0 0 $width 0.6 vss [incr index]

#------------------------------------------------------------------ output
write_cell toggle
