FLECAM comparator offset
*-------------------------------------------------------------------------------
* offset.sp    Comparator input offset from a slow ramp
*-------------------------------------------------------------------------------

*------------------------------------------------------------------ supplies
vdd      vdd       0       pwl(0 0 10n {vdd})
vsup     isup      0       {vdd}
vvref    vref_src  0       0.3

*------------------------------------------------------------------ reference and threshold
iref     isup      iref    10u
rref     isup      iref    10meg
rvref    vref_src  vref    1k

*------------------------------------------------------------------ power-down
vpdin    pd_in     0       pwl(0 {vdd} 20n {vdd} 20.2n 0)
xbufpd   pd        pd_in   vdd   0   sg13g2_buf_2

*------------------------------------------------------------------ input ramp
* 0.1 mV/ns through 60 mV either side of VREF, so that the comparator's own
* delay adds well under 1 mV to the offset read at its output.
vramp    ramp_src  0       pwl(0 0.24 100n 0.24 1300n 0.36)
rramp    ramp_src  inp     1k
cramp    inp       0       1p

*------------------------------------------------------------------ circuit
xbias    iref      pd      ibias1  ibias2  vdd   0   bias
xcmp     inp       vref    out     ibias1  pd    vdd   0   comparator
rspare   ibias2    vdd     1meg

*------------------------------------------------------------------ toggle input and wire
xload    load_out  out     vdd   0   sg13g2_inv_1
cwire    out       0       10f

*------------------------------------------------------------------ analysis
.option method=gear reltol=1e-4
.tran 100p 1300n

*------------------------------------------------------------------ measures
.meas tran v_trip     find v(inp) when v(out)={vdd/2} rise=1 from=100n
.meas tran v_ref      find v(vref) when v(out)={vdd/2} rise=1 from=100n
.meas tran offset_mv  param='(v_trip - v_ref) * 1e3'

.end
