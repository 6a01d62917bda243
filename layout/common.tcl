#-------------------------------------------------------------------------------
# common.tcl    Shared procedures of the Magic layout scripts
#-------------------------------------------------------------------------------

# Magic's commands are called as magic::NAME here, because a bare name inside
# the namespace would find the procedure of the same name first.
namespace eval layout {
    variable cell ""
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
