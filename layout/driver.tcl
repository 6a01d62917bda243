#-------------------------------------------------------------------------------
# driver.tcl    Tapered hv inverter chain, one abutting column
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
drc off
snap internal
cellname rename (UNNAMED) driver

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

#------------------------------------------------------------------ floorplan
# Stage columns x1 x2 x3. NMOS diffusion tops sit on yn, PMOS diffusion
# bottoms on yp; the gates meet in the channel between them.
set width  5.92
set height 10.9
set x1     1.16
set x2     2.96
set x3     4.76
set yn     3.15
set yp     4.45
set track  3.8

#------------------------------------------------------------------ devices
set nmos {l 0.45 botc 0 topc 1}
set pmos {l 0.4  botc 1 topc 0}
device sg13_hv_nmos mn1 $x1 [expr {$yn - 0.6}] [list w 1.2 nf 1 {*}$nmos]
device sg13_hv_nmos mn2 $x2 [expr {$yn - 1.0}] [list w 2   nf 2 {*}$nmos]
device sg13_hv_nmos mn3 $x3 [expr {$yn - 0.6}] [list w 1.2 nf 1 {*}$nmos]
device sg13_hv_pmos mp1 $x1 [expr {$yp + 1.5}] [list w 3   nf 1 {*}$pmos]
device sg13_hv_pmos mp2 $x2 [expr {$yp + 2.5}] [list w 5   nf 2 {*}$pmos]
device sg13_hv_pmos mp3 $x3 [expr {$yp + 1.5}] [list w 3   nf 1 {*}$pmos]

#------------------------------------------------------------------ well and taps
rect nwell   0 [expr {$yp - 0.62}] $width $height
rect hvpsd   0.27 0.27 [expr {$width - 0.27}] 0.63
rect hvpsc   0.37 0.37 [expr {$width - 0.37}] 0.53
rect hvnsd   0.62 9.92 [expr {$width - 0.62}] 10.28
rect hvnsc   0.72 10.02 [expr {$width - 0.72}] 10.18

#------------------------------------------------------------------ rails
rect metal1 0 0    $width 0.7
rect metal1 0 9.85 $width 10.35

#------------------------------------------------------------------ sources
foreach {x bottom} [list \
        [expr {$x1 - 0.415}] [expr {$yn - 1.13}] \
        [expr {$x2 - 0.830}] [expr {$yn - 1.93}] \
        [expr {$x2 + 0.830}] [expr {$yn - 1.93}] \
        [expr {$x3 - 0.415}] [expr {$yn - 1.13}]] {
    rect metal1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] $bottom
}
foreach {x top} [list \
        [expr {$x1 - 0.39}] [expr {$yp + 2.93}] \
        [expr {$x2 - 0.78}] [expr {$yp + 4.93}] \
        [expr {$x2 + 0.78}] [expr {$yp + 4.93}] \
        [expr {$x3 - 0.39}] [expr {$yp + 2.93}]] {
    rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] 10.1
}

#------------------------------------------------------------------ gates
set gn [expr {$yn + 0.14}]
set gp [expr {$yp - 0.14}]
rect metal1 [expr {$x1 - 0.15}] $gn [expr {$x1 + 0.15}] $gp
rect metal1 [expr {$x2 - 0.62}] $gn [expr {$x2 + 0.62}] [expr {$gn + 0.16}]
rect metal1 [expr {$x2 - 0.57}] [expr {$gp - 0.16}] [expr {$x2 + 0.57}] $gp
rect metal1 [expr {$x2 - 0.75}] $gn [expr {$x2 - 0.45}] $gp
rect metal1 [expr {$x3 - 0.35}] $gn [expr {$x3 + 0.15}] $gp

#------------------------------------------------------------------ drains
# Each drain leaves its NMOS and PMOS strips through one via and crosses the
# channel on Metal2; the next gate is reached along the track.
foreach {x xn xp} [list \
        [expr {$x1 + 0.40}] [expr {$x1 + 0.415}] [expr {$x1 + 0.39}] \
        $x2 $x2 $x2 \
        [expr {$x3 + 0.40}] [expr {$x3 + 0.415}] [expr {$x3 + 0.39}]] {
    rect via1   [expr {$xn - 0.1}] [expr {$yn - 0.35}] [expr {$xn + 0.1}] [expr {$yn - 0.15}]
    rect via1   [expr {$xp - 0.1}] [expr {$yp + 0.15}] [expr {$xp + 0.1}] [expr {$yp + 0.35}]
    rect metal2 [expr {$x - 0.13}] [expr {$yn - 0.40}] [expr {$x + 0.13}] [expr {$yp + 0.40}]
}
via1 [expr {$x2 - 0.6}] $track
via1 [expr {$x3 - 0.2}] $track
rect metal2 [expr {$x1 + 0.27}] [expr {$track - 0.13}] [expr {$x2 - 0.6}] [expr {$track + 0.13}]
rect metal2 $x2 [expr {$track - 0.13}] [expr {$x3 - 0.2}] [expr {$track + 0.13}]

#------------------------------------------------------------------ ports
pin metal1 [expr {$x1 - 0.15}] $gn [expr {$x1 + 0.15}] $gp in 1
pin metal2 [expr {$x2 - 0.13}] [expr {$yp - 0.1}] [expr {$x2 + 0.13}] [expr {$yp + 0.4}] out 2
pin metal2 [expr {$x3 + 0.27}] [expr {$yp - 0.1}] [expr {$x3 + 0.53}] [expr {$yp + 0.4}] outb 3
pin metal1 0 9.85 $width 10.35 vddh 4
pin metal1 0 0    $width 0.7   vss  5

#------------------------------------------------------------------ output
write_cell driver
