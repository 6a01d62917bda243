#-------------------------------------------------------------------------------
# switch_reset.tcl    hv transmission gate of the reset switch
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start switch_reset

#------------------------------------------------------------------ devices
# NMOS 16/0.45 um in four fingers, PMOS 1/0.4 um.
layout::transmission_gate 4 4 1.0

layout::finish
