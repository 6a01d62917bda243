FLECAM loop delay and swap gap
*-------------------------------------------------------------------------------
* loop.sp    Loop delay, swap gap, packet charge and charge slope
*-------------------------------------------------------------------------------
.param rail        = 1
.param r_electrode = 10k
.param c_electrode = 100n
.param stim_step   = 0.1
.csparam electrode_ohm   = {r_electrode}
.csparam electrode_farad = {c_electrode}
.csparam stim_step_v     = {stim_step}

*------------------------------------------------------------------ supplies
* Ramped from zero with VDD first, so that every latch starts from a defined
* power-up instead of an operating point. vstep lowers the rail for the
* second run, which gives the charge slope.
vdd      vdd           0  pwl(0 0 10n {vdd})
vddh     vddh          0  pwl(0 0 10n 0 20n {vddh})
vstim    vstim_ramp    0  pwl(0 0 10n 0 20n {1.0 + rail * (vddh - 1.0)})
vstep    vstim_ramp    vstim_source  0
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
* Wake at 40 ns, short released at 60 ns, EN and RUN at 100 ns.
vpd      pd_in     0  pwl(0 {vdd} 40n {vdd} 40.1n 0)
vshort   short_in  0  pwl(0 {vdd} 60n {vdd} 60.1n 0)
ven      en_in     0  pwl(0 0 100n 0 100.1n {vdd})
vrun     run_in    0  pwl(0 0 100n 0 100.1n {vdd})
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
xload    pkt_seen  pkt  vdig  0  sg13g2_buf_2

.include ../spice/flecam.spice

*------------------------------------------------------------------ analysis
.save v(vdd) v(e1) v(emid) v(vref) v(pkt)
+     v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.c1) v(xdut.xcore.c2)
+     v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2) v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2)
+     v(xdut.xcore.gst1) v(xdut.xcore.gst2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
.tran 100p {100n + 10 * (15n + 25n * (1 - rail))} uic

*------------------------------------------------------------------ runs
* trip1 and trip2 are the first-stage differences of the comparators, which
* rise through zero where each comparator decides, offset included.
.control
echo "electrode_ohm = $&electrode_ohm"
echo "electrode_farad = $&electrode_farad"
echo "stim_step_v = $&stim_step_v"
run
let s1    = v(xdut.xcore.s1)
let s2    = v(xdut.xcore.s2)
let c1    = v(xdut.xcore.c1)
let c2    = v(xdut.xcore.c2)
let trip1 = v(xdut.xcore.xcmp1.d2) - v(xdut.xcore.xcmp1.d1)
let trip2 = v(xdut.xcore.xcmp2.d2) - v(xdut.xcore.xcmp2.d1)
let gst1  = v(xdut.xcore.gst1)
let gst2  = v(xdut.xcore.gst2)
let grs1  = v(xdut.xcore.grs1)
let grs2  = v(xdut.xcore.grs2)
write waves.raw s1 s2 c1 c2 trip1 trip2 gst1 gst2 grs1 grs2 v(vdd) v(vref) v(pkt) v(e1) v(emid)
rusage time
alter vstep dc = $&stim_step_v
run
let trip1 = v(xdut.xcore.xcmp1.d2) - v(xdut.xcore.xcmp1.d1)
let trip2 = v(xdut.xcore.xcmp2.d2) - v(xdut.xcore.xcmp2.d1)
write waves_low.raw trip1 trip2 v(e1) v(emid)
rusage time
quit
.endc

.end
