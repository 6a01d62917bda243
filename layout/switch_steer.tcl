#-------------------------------------------------------------------------------
# switch_steer.tcl    hv transmission gate of the steering switch
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start switch_steer

#------------------------------------------------------------------ devices
# NMOS 10/0.45 um in two fingers, PMOS 1/0.4 um.
layout::transmission_gate 5 2 1.0

layout::finish
