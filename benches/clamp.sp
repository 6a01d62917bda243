FLECAM clamp on a shorted electrode
*-------------------------------------------------------------------------------
* clamp.sp    Sensed-node peak with a 0 Ohm electrode
*-------------------------------------------------------------------------------
.param rail  = 1

*------------------------------------------------------------------ supplies
* Ramped from zero with VDD first, so that every latch starts from a defined
* power-up instead of an operating point.
vdd      vdd           0  pwl(0 0 10n {vdd})
vddh     vddh          0  pwl(0 0 10n 0 20n {vddh})
vstim    vstim_source  0  pwl(0 0 10n 0 20n {1.0 + rail * (vddh - 1.0)})
rstim    vstim_source  vstim  1
cstim    vstim         0  100p
vdig     vdig          0  pwl(0 0 10n {vdd})

*------------------------------------------------------------------ references
vref     vref_source   0  0.3
rref     vref_source   vref  1k
* IREF comes from a PMOS mirror on its own supply, as from a reference
* block, so that the pin takes no current once the macro lifts it to VDD.
viref    iref_supply   0  {vdd}
iiref    iref_diode    0  10u
xmref    iref_diode    iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
xmout    iref_out      iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
vipin    iref_out      iref  0

*------------------------------------------------------------------ controls
* Wake at 40 ns, short released at 80 ns, EN and RUN at 150 ns.
vpd      pd_in     0  pwl(0 {vdd} 40n {vdd} 40.1n 0)
vshort   short_in  0  pwl(0 {vdd} 80n {vdd} 80.1n 0)
ven      en_in     0  pwl(0 0 150n 0 150.1n {vdd})
vrun     run_in    0  pwl(0 0 150n 0 150.1n {vdd})
vpol     pol_in    0  0
xbpd     pd     pd_in     vdig  0  sg13g2_buf_2
xbshort  short  short_in  vdig  0  sg13g2_buf_2
xben     en     en_in     vdig  0  sg13g2_buf_2
xbrun    run    run_in    vdig  0  sg13g2_buf_2
xbpol    pol    pol_in    vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ electrode
* Shorted: both terminals on one node, with their pads.
cpad1    e  0  1p
cpad2    e  0  1p

*------------------------------------------------------------------ macro
xdut     e e vstim iref vref pd run en pol short pkt vdd vddh 0   flecam
xload    pkt_seen  pkt  vdig  0  sg13g2_buf_2

.include ../spice/flecam.spice

*------------------------------------------------------------------ analysis
.save v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.c1) v(xdut.xcore.c2) v(pkt)
* A 20 ps step reads the peak of S within 0.5 mV of a 10 ps step at fast_hot.
.tran 20p 200n uic

*------------------------------------------------------------------ measures
.meas tran s1_peak  max v(xdut.xcore.s1)  from=150n to=200n
.meas tran s2_peak  max v(xdut.xcore.s2)  from=150n to=200n
.meas tran c1_peak  max v(xdut.xcore.c1)  from=150n to=200n
.meas tran c2_peak  max v(xdut.xcore.c2)  from=150n to=200n
.meas tran s_peak_v param='max(s1_peak, s2_peak)'
.end
