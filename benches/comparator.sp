FLECAM comparator
*-------------------------------------------------------------------------------
* comparator.sp    Comparator delay, release and supply current
*-------------------------------------------------------------------------------

*------------------------------------------------------------------ supplies
vdd      vdd       0       {vdd}
vddc     vddc      0       {vdd}
vsup     isup      0       {vdd}
vvref    vref_src  0       0.3

*------------------------------------------------------------------ reference and threshold
iref     isup      iref    10u
rref     isup      iref    10meg
rvref    vref_src  vref    1k

*------------------------------------------------------------------ power-down
vpdin    pd_in     0       pwl(0 {vdd} 20n {vdd} 20.2n 0)
xbufpd   pd        pd_in   vdd   0   sg13g2_buf_2

*------------------------------------------------------------------ unit capacitor
* 60 uA into 8.8 pF ramps at 6.8 mV/ns. The reset switch is a 10 um hv NMOS
* with its gate at the switch supply, about 140 Ohm.
cunit    inp       0       8.8p
iramp    0         inp     pwl(0 0 210n 0 210.2n 60u 280n 60u 280.2n 0)
vrsg     rsg       0       pwl(0 {vddh} 210n {vddh} 210.2n 0 280n 0 280.2n {vddh})
xrs      inp       rsg     0     0   sg13_hv_nmos w=10u l=0.45u ng=2

*------------------------------------------------------------------ circuit
xbias    iref      pd      ibias1  ibias2  vdd   0   bias
xcmp     inp       vref    out     ibias1  pd    vddc  0   comparator
rspare   ibias2    vdd     1meg

*------------------------------------------------------------------ toggle input and wire
xload    load_out  out     vdd   0   sg13g2_inv_1
cwire    out       0       10f

*------------------------------------------------------------------ analysis
.option method=gear reltol=1e-4
.tran 10p 320n

*------------------------------------------------------------------ measures
.meas tran t_in_rise       when v(inp)=v(vref) rise=1 from=200n
.meas tran t_out_rise      when v(out)={vdd/2} rise=1 from=200n
.meas tran cmp_delay_ns    param='(t_out_rise-t_in_rise)*1e9'
.meas tran cmp_supply_ua   avg par('-i(vddc)*1e6') from=150n to=200n
.meas tran t_in_fall       when v(inp)=v(vref) fall=1 from=270n
.meas tran t_out_fall      when v(out)={vdd/2} fall=1 from=270n
.meas tran cmp_release_ns  param='(t_out_fall-t_in_fall)*1e9'

.end
