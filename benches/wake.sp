FLECAM wake-up
*-------------------------------------------------------------------------------
* wake.sp    Bias and comparator wake-up from power-down
*-------------------------------------------------------------------------------

*------------------------------------------------------------------ supplies
* Ramped from zero with VDD first, so that every latch starts from a defined
* power-up instead of an operating point.
vdd      vdd          0  pwl(0 0 10n {vdd})
vddh     vddh         0  pwl(0 0 10n 0 20n {vddh})
vdig     vdig         0  pwl(0 0 10n {vdd})

*------------------------------------------------------------------ references
vref     vref_source  0  0.3
rref     vref_source  vref  1k
* IREF comes from a PMOS mirror on its own supply, as from a reference
* block, so that the pin takes no current once the macro lifts it to VDD.
viref    iref_supply   0  {vdd}
iiref    iref_diode    0  10u
xmref    iref_diode    iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
xmout    iref_out      iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
vipin    iref_out      iref  0

*------------------------------------------------------------------ inputs
* RUN rises before the release, so that the toggle starts from path 1.
* Unit-capacitor nodes held 40 mV either side of VREF through 1 kOhm, more
* than three sigma of comparator offset, so a mismatch draw cannot turn the
* first decision round.
vin1     in1_source   0  0.34
rin1     in1_source   c1  1k
cin1     c1           0  8p
vin2     in2_source   0  0.26
rin2     in2_source   c2  1k
cin2     c2           0  8p
vpd      pd_in        0  pwl(0 {vdd} 200n {vdd} 200.1n 0)
vrun     run_in       0  pwl(0 0 100n 0 100.1n {vdd})
xbpd     pd     pd_in   vdig  0  sg13g2_buf_2
xbrun    run    run_in  vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ blocks
xbias    iref  pd  ibias1  ibias2  vdd  0          bias
xcmp1    c1    vref  out1  ibias1  pd  vdd  0      comparator
xcmp2    c2    vref  out2  ibias2  pd  vdd  0      comparator
xtoggle  out1  out2  run  state  stateb  pkt  vdd  0   toggle
cw_out1  out1  0  5f
cw_out2  out2  0  5f
xload    pkt_seen  pkt  vdig  0  sg13g2_buf_2
xls      state  s  sb  vdd  vddh  0   level_shifter

*------------------------------------------------------------------ analysis
.save v(vdd) v(pd) v(out1) v(out2) v(pkt)
.tran 50p 1.5u uic

.control
run
write waves.raw v(vdd) v(pd) v(out1) v(out2) v(pkt)
rusage time
quit
.endc

.end
