FLECAM standby current
*-------------------------------------------------------------------------------
* standby.sp    Supply currents of the sleeping macro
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
* Asleep as in the sequencer's sleep state: PD and SHORT high.
vpd      pd_in     0  {vdd}
vshort   short_in  0  {vdd}
ven      en_in     0  0
vrun     run_in    0  0
vpol     pol_in    0  0
xbpd     pd     pd_in     vdig  0  sg13g2_buf_2
xbshort  short  short_in  vdig  0  sg13g2_buf_2
xben     en     en_in     vdig  0  sg13g2_buf_2
xbrun    run    run_in    vdig  0  sg13g2_buf_2
xbpol    pol    pol_in    vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ electrode
cpad1    e1  0   1p
cpad2    e2  0   1p
rel      e1  emid  10k
cel      emid  e2  100n

*------------------------------------------------------------------ macro
xdut     e1 e2 vstim iref vref pd run en pol short pkt vdd vddh 0   flecam
xload    pkt_seen  pkt  vdig  0  sg13g2_buf_2

.include ../spice/flecam.spice

*------------------------------------------------------------------ analysis
* A transient, not an operating point, so that the latches settle from a
* defined start and a failed operating point cannot pass as one.
.tran 1n 2u uic

*------------------------------------------------------------------ measures
* Source currents are negative when a supply delivers, hence the sign change.
* The IREF pin's current flows into the macro through vipin and counts with
* VDD and VDDH.
.meas tran i_vdd   avg i(vdd)   from=1.5u to=2u
.meas tran i_vddh  avg i(vddh)  from=1.5u to=2u
.meas tran i_vstim avg i(vstim) from=1.5u to=2u
.meas tran i_pin   avg i(vipin) from=1.5u to=2u
.meas tran v_iref  avg v(iref)  from=1.5u to=2u
.meas tran v_vdd   avg v(vdd)   from=1.5u to=2u
.meas tran idd_vdd_ua   param='-i_vdd * 1e6'
.meas tran idd_vddh_ua  param='-i_vddh * 1e6'
.meas tran idd_vstim_ua param='-i_vstim * 1e6'
.meas tran iref_ua      param='i_pin * 1e6'
.meas tran idd_ua       param='(i_pin - i_vdd - i_vddh) * 1e6'
.meas tran iref_below_vdd_mv param='(v_vdd - v_iref) * 1e3'

.end
