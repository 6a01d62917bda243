#-------------------------------------------------------------------------------
# capacitor_array.tcl    Interleaved unit capacitors of both paths
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start capacitor_array

#------------------------------------------------------------------ geometry
# Units are cap_cmim 18.2 x 18.2 um. The generator draws Metal5 0.6 um
# around the MIM and the top plate on TopMetal1 0.2 um inside it. Every gap
# below is between MIM edges, and keeps TopMetal1 1.64 um apart (TM1.b).
set side       18.2
set unit_gap   1.44
set trunk_gap  5.88
set single_gap 5.28
set double_gap 8.92
set bus        2.0
set trunk      3.0
set stub       2.0
set spacing    1.64

# Columns 0 and 9 and rows 0 and 5 are the dummy ring. The trunk of c1 runs
# between columns 0 and 1, that of c2 between columns 8 and 9.
set x(0) 0.0
set x(1) [expr {$side + $trunk_gap}]
for {set column 2} {$column <= 8} {incr column} {
    set x($column) [expr {$x([expr {$column - 1}]) + $side + $unit_gap}]
}
set x(9) [expr {$x(8) + $side + $trunk_gap}]

# Channel k lies above row k. Channels 1 to 3 hold a c1 bus low and a c2 bus
# high, channel 0 only c2 and channel 4 only c1.
set y(0) 0.0
foreach row {1 2 3 4 5} gap [list $single_gap $double_gap $double_gap $double_gap $single_gap] {
    set y($row) [expr {$y([expr {$row - 1}]) + $side + $gap}]
}

#------------------------------------------------------------------ units
# Rows of the schematic run from the top: ABBA ABBA, then BAAB BAAB, with A
# on c1 and B on c2, so the pattern and the wiring below are point symmetric
# about the centre with A and B exchanged.
magic::box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w $side l $side
magic::select cell unit
set unit [magic::instance list celldef]
magic::delete

for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 9} {incr column} {
        if {$row == 0 || $row == 5 || $column == 0 || $column == 9} {
            set name "dummy_${row}_${column}"
        } else {
            set odd [expr {(5 - $row) % 2}]
            set position [expr {($column - 1) % 4}]
            set outer [expr {$position == 0 || $position == 3}]
            set plate [expr {$outer == $odd ? "a" : "b"}]
            set name "${plate}_${row}_${column}"
            set kind($row,$column) $plate
        }
        magic::box [expr {$x($column) - 0.6}]um [expr {$y($row) - 0.6}]um \
                   [expr {$x($column) - 0.6}]um [expr {$y($row) - 0.6}]um
        magic::getcell $unit
        magic::identify $name
        magic::select clear
    }
}

#------------------------------------------------------------------ bottom plates
# One Metal5 sheet carries vss under the whole array and the dummy ties.
set margin 3.4
set left   [expr {$x(0) - $margin}]
set right  [expr {$x(9) + $side + $margin}]
set bottom [expr {$y(0) - $margin}]
set top    [expr {$y(5) + $side + $margin}]
layout::paint metal5 $left $bottom $right $top

#------------------------------------------------------------------ buses and trunks
set c1_left   [expr {$x(1) + 0.2 - $spacing - $trunk}]
set c1_right  [expr {$x(8) + $side - 0.2}]
set c2_left   [expr {$x(1) + 0.2}]
set c2_right  [expr {$x(8) + $side - 0.2 + $spacing + $trunk}]
for {set channel 0} {$channel <= 4} {incr channel} {
    if {$channel >= 1} {
        set low [expr {$y($channel) + $side - 0.2 + $spacing}]
        set c1_bus($channel) $low
        layout::paint metal6 $c1_left $low $c1_right [expr {$low + $bus}]
    }
    if {$channel <= 3} {
        set high [expr {$y([expr {$channel + 1}]) + 0.2 - $spacing}]
        set c2_bus($channel) $high
        layout::paint metal6 $c2_left [expr {$high - $bus}] $c2_right $high
    }
}
layout::paint metal6 $c1_left $bottom [expr {$c1_left + $trunk}] $top
layout::paint metal6 [expr {$c2_right - $trunk}] $bottom $c2_right $top

#------------------------------------------------------------------ top plates
# Every A unit reaches up to the c1 bus of the channel above it, and every B
# unit down to the c2 bus of the channel below, over stubs of equal length.
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        set centre [expr {$x($column) + $side / 2.0}]
        set x1 [expr {$centre - $stub / 2.0}]
        set x2 [expr {$centre + $stub / 2.0}]
        if {$kind($row,$column) eq "a"} {
            layout::paint metal6 $x1 [expr {$y($row) + $side - 0.7}] $x2 [expr {$c1_bus($row) + $bus}]
        } else {
            set channel [expr {$row - 1}]
            layout::paint metal6 $x1 [expr {$c2_bus($channel) - $bus}] $x2 [expr {$y($row) + 0.7}]
        }
    }
}

#------------------------------------------------------------------ dummies
# Each dummy's top plate leaves the array outwards and drops through TopVia1
# onto the sheet, so that both plates sit on vss. Corners go up or down.
proc tie {x1 y1 x2 y2 vx1 vy1 vx2 vy2} {
    layout::paint metal6 $x1 $y1 $x2 $y2
    layout::paint via5 $vx1 $vy1 $vx2 $vy2
}
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 9} {incr column} {
        set cx [expr {$x($column) + $side / 2.0}]
        set cy [expr {$y($row) + $side / 2.0}]
        set half [expr {$stub / 2.0}]
        set via  [expr {$half - 0.5}]
        if {$row == 5} {
            set edge [expr {$y($row) + $side}]
            tie [expr {$cx - $half}] [expr {$edge - 0.7}] [expr {$cx + $half}] [expr {$edge + 3.0}] \
                [expr {$cx - $via}] [expr {$edge + 1.0}] [expr {$cx + $via}] [expr {$edge + 2.5}]
        } elseif {$row == 0} {
            set edge $y($row)
            tie [expr {$cx - $half}] [expr {$edge - 3.0}] [expr {$cx + $half}] [expr {$edge + 0.7}] \
                [expr {$cx - $via}] [expr {$edge - 2.5}] [expr {$cx + $via}] [expr {$edge - 1.0}]
        } elseif {$column == 0} {
            set edge $x($column)
            tie [expr {$edge - 3.0}] [expr {$cy - $half}] [expr {$edge + 0.7}] [expr {$cy + $half}] \
                [expr {$edge - 2.5}] [expr {$cy - $via}] [expr {$edge - 1.0}] [expr {$cy + $via}]
        } elseif {$column == 9} {
            set edge [expr {$x($column) + $side}]
            tie [expr {$edge - 0.7}] [expr {$cy - $half}] [expr {$edge + 3.0}] [expr {$cy + $half}] \
                [expr {$edge + 1.0}] [expr {$cy - $via}] [expr {$edge + 2.5}] [expr {$cy + $via}]
        }
    }
}

#------------------------------------------------------------------ ports
layout::pin metal6 $c1_left $bottom [expr {$c1_left + $trunk}] $top c1 1
layout::pin metal6 [expr {$c2_right - $trunk}] $bottom $c2_right $top c2 2
layout::pin metal5 $left $bottom $right [expr {$bottom + 0.5}] vss 3

layout::finish
