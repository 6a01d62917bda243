FLECAM loop delay and swap gap
*-------------------------------------------------------------------------------
* loop.sp    Loop delay, swap gap and packet charge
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
viref    iref_supply   0  {vdd}
iiref    iref_supply   iref  10u
riref    iref_supply   iref  10meg

*------------------------------------------------------------------ controls
* Wake at 100 ns, short released at 200 ns, EN and RUN at 400 ns.
vpd      pd_in     0  pwl(0 {vdd} 100n {vdd} 100.1n 0)
vshort   short_in  0  pwl(0 {vdd} 200n {vdd} 200.1n 0)
ven      en_in     0  pwl(0 0 400n 0 400.1n {vdd})
vrun     run_in    0  pwl(0 0 400n 0 400.1n {vdd})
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
.save v(e1) v(emid) v(vref) v(xdut.xcore.c1) v(xdut.xcore.c2)
+     v(xdut.xcore.gst1) v(xdut.xcore.gst2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
.tran 20p {400n + 12 * (15n + 25n * (1 - rail))} uic

.control
run
let c1   = v(xdut.xcore.c1)
let c2   = v(xdut.xcore.c2)
let gst1 = v(xdut.xcore.gst1)
let gst2 = v(xdut.xcore.gst2)
let grs1 = v(xdut.xcore.grs1)
let grs2 = v(xdut.xcore.grs2)
write waves.raw c1 c2 gst1 gst2 grs1 grs2 v(vref) v(e1) v(emid)
rusage time
quit
.endc

.end
