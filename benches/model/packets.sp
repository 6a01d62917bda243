FLECAM packet parameters for the error model
*-------------------------------------------------------------------------------
* packets.sp    Macro with held controls, packets then drain
*-------------------------------------------------------------------------------
.param r_electrode = 10k
.param c_electrode = 100n
.param t_drop      = {60n + 8 * (12n + 28n * (1 - rail))}
.csparam electrode_ohm   = {r_electrode}
.csparam electrode_farad = {c_electrode}

*------------------------------------------------------------------ supplies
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
* Wake at 25 ns, short released at 40 ns, EN and RUN from 60 ns to t_drop.
* EN and RUN fall together, as the terminal flag drops them, and the rest of
* the run shows the drain of the high electrode pin.
vpd      pd_in     0  pwl(0 {vdd} 25n {vdd} 25.1n 0)
vshort   short_in  0  pwl(0 {vdd} 40n {vdd} 40.1n 0)
ven      en_in     0  pwl(0 0 60n 0 60.1n {vdd} {t_drop} {vdd} {t_drop + 0.1n} 0)
vrun     run_in    0  pwl(0 0 60n 0 60.1n {vdd} {t_drop} {vdd} {t_drop + 0.1n} 0)
vpol     pol_in    0  0
xbpd     pd     pd_in     vdig  0  sg13g2_buf_2
xbshort  short  short_in  vdig  0  sg13g2_buf_2
xben     en     en_in     vdig  0  sg13g2_buf_2
xbrun    run    run_in    vdig  0  sg13g2_buf_2
xbpol    pol    pol_in    vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ electrode
cpad1    e1    0     1p
cpad2    e2    0     1p
rel      e1    emid  {r_electrode}
cel      emid  e2    {c_electrode}

*------------------------------------------------------------------ macro
xdut     e1 e2 vstim iref vref pd run en pol short pkt vdd vddh 0   flecam

*------------------------------------------------------------------ sequencer path
* PKT through the receiver and the output buffer of the sequencer wrapper, so
* that the trip to EN delay of a terminal packet can be built from this run.
xrxpkt   pkt_rx   pkt     vdig  0  sg13g2_buf_1
xtxpkt   pkt_seq  pkt_rx  vdig  0  sg13g2_buf_2
cseq     pkt_seq  0  5f

*------------------------------------------------------------------ analysis
.save v(vdd) v(vref) v(vstim) v(e1) v(e2) v(emid) v(en) v(pkt) v(pkt_seq)
+     v(xdut.top) v(xdut.ret) v(xdut.gen)
+     v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.c1) v(xdut.xcore.c2)
+     v(xdut.xcore.gst1) v(xdut.xcore.gst2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
+     v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2) v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2)
+     v(xdut.xcore.xcmp1_d1) v(xdut.xcore.xcmp1_d2) v(xdut.xcore.xcmp2_d1) v(xdut.xcore.xcmp2_d2)
.tran 100p {t_drop + 80n} uic

.control
echo "electrode_ohm = $&electrode_ohm"
echo "electrode_farad = $&electrode_farad"
run
write waves.raw
rusage time
quit
.endc

.end
