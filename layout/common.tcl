#-------------------------------------------------------------------------------
# common.tcl    Shared procedures of the Magic layout scripts
#-------------------------------------------------------------------------------

# Magic's commands are called as magic::NAME here, because a bare name inside
# the namespace would find the procedure of the same name first.
namespace eval layout {
    variable cell ""
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

#------------------------------------------------------------------ cell
proc layout::start {name} {
    variable cell
    set cell $name
    magic::drc off
    magic::snap internal
    magic::cellname rename (UNNAMED) $name
}

# Places a kit device with the lower-left corner of its bounding box at x y.
proc layout::place {generator instance x y parameters} {
    magic::box 0 0 0 0
    magic::gencell $generator $instance {*}$parameters
    magic::select cell $instance
    magic::move to ${x}um ${y}um
    magic::select clear
}

#------------------------------------------------------------------ drawing
proc layout::paint {layer x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::paint $layer
}

proc layout::pin {layer x1 y1 x2 y2 name index} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $name c $layer
    magic::port make $index
    magic::port class inout
}

#------------------------------------------------------------------ output
# Writes the cell and its generated subcells as .mag, and the flat GDS.
proc layout::finish {} {
    variable cell
    magic::select top cell
    magic::writeall force
    magic::gds write $cell
    magic::quit -noprompt
}

#------------------------------------------------------------------ transmission gate
# An hv NMOS of nf fingers beside an hv PMOS of one finger, each in its own
# guard ring. The rings are left open at the top, so that both gates leave
# on Metal1 upwards. The gates keep their lower contacts, because without
# them the generator puts the ring's pSD too close to the gate (pSD.i, pSD.j),
# and those contacts get Metal1 bars of legal area (M1.d). Terminal a runs on a Metal2 bus below, b on one above.
# Positions follow the kit generator's geometry, where the source and drain
# strips repeat every 0.83 um and the gate contacts sit 0.75 um under the
# top of the device.
proc layout::transmission_gate {wn nf gap} {
    set ln 0.45
    set device {guard 1 viagate 0 gtc 0 full_metal 0}

    # devices
    set hn [expr {$wn + 2.10}]
    set widthn [expr {3.6 + 0.83 * ($nf - 2)}]
    layout::place sg13g2::sg13_hv_nmos mn 0 0 [list w $wn l $ln nf $nf {*}$device]
    set px [expr {$widthn + $gap}]
    set py [expr {($hn - 3.72) / 2.0}]
    layout::place sg13g2::sg13_hv_pmos mp $px $py [list w 1 l 0.4 nf 1 {*}$device]

    # buses
    set ya [expr {-1.0}]
    set yb [expr {$hn + 0.5}]
    set xpa [expr {$px + 1.18}]
    set xpb [expr {$px + 1.96}]
    layout::paint metal2 0.87 $ya [expr {$xpa + 0.2}] [expr {$ya + 0.4}]
    layout::paint metal2 1.70 $yb [expr {$xpb + 0.2}] [expr {$yb + 0.4}]

    # NMOS strips, even ones to a and odd ones to b
    set top [expr {1.02 + $wn}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {0.87 + 0.83 * $i}]
        if {$i % 2 == 0} {
            layout::paint metal2 $x $ya [expr {$x + 0.2}] 1.2
        } else {
            layout::paint metal2 $x [expr {$top - 0.1}] [expr {$x + 0.2}] [expr {$yb + 0.4}]
        }
    }

    # PMOS strips
    layout::paint metal2 $xpa $ya [expr {$xpa + 0.2}] [expr {$py + 1.5}]
    layout::paint metal2 $xpb [expr {$py + 2.2}] [expr {$xpb + 0.2}] [expr {$yb + 0.4}]

    # gates
    set yg [expr {$hn - 0.91}]
    set xg2 [expr {1.59 + 0.83 * ($nf - 1)}]
    set xmid [expr {(1.18 + $xg2) / 2.0}]
    set ypin [expr {$yb + 0.8}]
    layout::paint metal1 1.18 $yg $xg2 [expr {$yg + 0.16}]
    layout::paint metal1 1.18 0.75 $xg2 0.91
    layout::paint metal1 [expr {$xmid - 0.2}] $yg [expr {$xmid + 0.2}] [expr {$ypin + 0.4}]
    set xgp [expr {$px + 1.49}]
    layout::paint metal1 $xgp [expr {$py + 2.50}] [expr {$xgp + 0.36}] [expr {$ypin + 0.4}]
    layout::paint metal1 [expr {$px + 1.37}] [expr {$py + 1.06}] [expr {$px + 1.97}] [expr {$py + 1.22}]

    # ports
    layout::pin metal2 0.87 $ya [expr {$xpa + 0.2}] [expr {$ya + 0.4}] a 1
    layout::pin metal2 1.70 $yb [expr {$xpb + 0.2}] [expr {$yb + 0.4}] b 2
    layout::pin metal1 [expr {$xmid - 0.2}] $ypin [expr {$xmid + 0.2}] [expr {$ypin + 0.4}] gn 3
    layout::pin metal1 $xgp $ypin [expr {$xgp + 0.36}] [expr {$ypin + 0.4}] gp 4
    layout::pin metal1 [expr {$px + 1.03}] [expr {$py + 0.69}] [expr {$px + 2.31}] [expr {$py + 0.85}] vddh 5
    layout::pin metal1 0.72 0.38 [expr {$widthn - 0.72}] 0.54 vss 6
}

#------------------------------------------------------------------ plain drawing
# The switching-chain cells (driver, level_shifter, bbm, toggle) draw with
# these at the global level and place each device by its gate centre.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {layer x1 y1 x2 y2 name index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Places a kit device with its gate centre at x y. The NMOS keep only their
# upper gate contacts and the PMOS only their lower ones, so the top of an
# NMOS lies w/2 + 0.37 above its centre and a PMOS is symmetric in its well.
proc device {generator name x y parameters} {
    box 0 0 0 0
    gencell sg13g2::$generator $name {*}$parameters guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [dict get $parameters w]
    if {[string match *nmos $generator]} {
        set dy [expr {$y2 - ($w / 2.0 + 0.37)}]
    } else {
        set dy [expr {($y1 + $y2) / 2.0}]
    }
    set dx [expr {($x1 + $x2) / 2.0}]
    move to [expr {$x1 + $x - $dx}]um [expr {$y1 + $y - $dy}]um
    select clear
}

# Writes the cell and its generated subcells as .mag, and the flat GDS, in
# build/layout, after printing what Magic's own rule check finds there.
proc write_cell {name} {
    file mkdir $layout::root/build/layout
    cd $layout::root/build/layout
    select top cell
    drc on
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {puts "drc: $why [llength $boxes] [lindex $boxes 0]"}
    writeall force
    gds write $name.gds
    quit -noprompt
}
