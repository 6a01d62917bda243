* FLECAM metering core
*-------------------------------------------------------------------------------
* flecam_core.spice    Metering core of the stimulator
*-------------------------------------------------------------------------------

.subckt flecam_core ret vref ibias1 ibias2 run pd pkt vdd vddh vss

*------------------------------------------------------------------ comparators
xcmp1    s1     vref   out1   ibias1  pd  vdd  vss     comparator
xcmp2    s2     vref   out2   ibias2  pd  vdd  vss     comparator

*------------------------------------------------------------------ clamps
xclamp1  s1     vss                                    clamp
xclamp2  s2     vss                                    clamp

*------------------------------------------------------------------ toggle
xtoggle  out1   out2   run    state   stateb  pkt  vdd  vss   toggle

*------------------------------------------------------------------ level shifters
xls_state  state  s   sb   vdd  vddh  vss              level_shifter
xls_run    run    r   rb   vdd  vddh  vss              level_shifter

*------------------------------------------------------------------ break-before-make
xbbm     s  sb  r  rb  gst1  gst2  grs1  grs2  ost1  ost2  ors1  ors2  vddh  vss   bbm

*------------------------------------------------------------------ drivers
xdst1    ost1   gst1   gst1b  vddh  vss                driver
xdst2    ost2   gst2   gst2b  vddh  vss                driver
xdrs1    ors1   grs1   grs1b  vddh  vss                driver
xdrs2    ors2   grs2   grs2b  vddh  vss                driver

*------------------------------------------------------------------ steering and reset
xst1     ret    s1     gst1   gst1b  vddh  vss         switch_steer
xst2     ret    s2     gst2   gst2b  vddh  vss         switch_steer
xrs1     c1     vss    grs1   grs1b  vddh  vss         switch_reset
xrs2     c2     vss    grs2   grs2b  vddh  vss         switch_reset

*------------------------------------------------------------------ unit capacitors
* The comparator sees the plate plus I R, so it trips early by about R C and
* the charge that flows during t_off is taken out of the packet.
xsense1  s1     c1     vss                             sense_resistor
xsense2  s2     c2     vss                             sense_resistor
xcap     c1     c2     vss                             capacitor_array

*------------------------------------------------------------------ wire loads
* Estimates for the floorplan of the core, with the capacitor array to one side
* of the logic column. Metal2 over field at about 0.1 fF/um plus vias; removed
* once the core is drawn, when the extracted netlist replaces them.
cw_ret    ret    vss  30f    $ 250 um of Metal2 from the bridge edge to both ST switches
cw_s1     s1     vss  15f    $ 120 um from the array edge to ST1, clamp and CMP1
cw_s2     s2     vss  15f    $ 120 um from the array edge to ST2, clamp and CMP2
cw_c1     c1     vss  5f     $ 40 um from the array to its resistor and RS1
cw_c2     c2     vss  5f     $ 40 um from the array to its resistor and RS2
cw_out1   out1   vss  5f     $ 40 um from CMP1 to the toggle
cw_out2   out2   vss  5f     $ 40 um from CMP2 to the toggle
cw_state  state  vss  3f     $ 25 um from the toggle to its shifter
cw_pkt    pkt    vss  10f    $ 80 um from the toggle to the core edge
cw_s      s      vss  3f     $ 25 um from the shifter to the bbm
cw_sb     sb     vss  3f     $ 25 um
cw_r      r      vss  4f     $ 35 um from the RUN shifter to the bbm
cw_rb     rb     vss  4f     $ 35 um
cw_gst1   gst1   vss  8f     $ 60 um from the driver to ST1 and back to the bbm
cw_gst2   gst2   vss  8f     $ 60 um
cw_grs1   grs1   vss  8f     $ 60 um from the driver to RS1 and back to the bbm
cw_grs2   grs2   vss  8f     $ 60 um
cw_gst1b  gst1b  vss  5f     $ 40 um from the driver to the ST1 PMOS gate
cw_gst2b  gst2b  vss  5f     $ 40 um
cw_grs1b  grs1b  vss  5f     $ 40 um
cw_grs2b  grs2b  vss  5f     $ 40 um

.ends flecam_core
