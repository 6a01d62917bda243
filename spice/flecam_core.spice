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

.ends flecam_core
