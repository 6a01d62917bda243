FLECAM metering core loop
*-------------------------------------------------------------------------------
* core_loop.sp    Loop delay and swap gap of the core alone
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

*------------------------------------------------------------------ controls
* Wake at 40 ns, EN and RUN at 100 ns.
vpd      pd_in     0  pwl(0 {vdd} 40n {vdd} 40.1n 0)
ven      en_in     0  pwl(0 0 100n 0 100.1n {vdd})
vrun     run_in    0  pwl(0 0 100n 0 100.1n {vdd})
xbpd     pd     pd_in     vdig  0  sg13g2_buf_2
xben     en     en_in     vdig  0  sg13g2_buf_2
xbrun    run    run_in    vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ electrode
cpad1    e1    0     1p
cpad2    e2    0     1p
rel      e1    emid  {r_electrode}
cel      emid  e2    {c_electrode}

*------------------------------------------------------------------ core and stand-ins
* The core alone, with ideal parts where the macro has cells that are not
* drawn: 10 uA into each comparator once awake for the bias block, and for
* the bridge the on-resistance of the switches (EN and HS2 in series at
* 3.3 V, LS1 at 0.15 V, measured on switch_bridge at typical) and the
* capacitance that LS1, LS2 and their wiring put on RET.
.subckt core_stage e1 e2 vstim vref pd run en pkt vdd vddh vss
bbias1   ibias1  vss   i = 10u / (1 + exp((v(pd, vss) - 0.6) / 0.02))
bbias2   ibias2  vss   i = 10u / (1 + exp((v(pd, vss) - 0.6) / 0.02))
shigh    vstim   e2    en   vss  bridge
rlow     e1      ret   73
cret     ret     vss   90f
xcore    ret  vref  ibias1  ibias2  run  pd  pkt  vdd  vddh  vss   flecam_core
.model bridge sw vt = 0.6 vh = 0.1 ron = 230 roff = 1g
.ends core_stage

xdut     e1 e2 vstim vref pd run en pkt vdd vddh 0   core_stage
xload    pkt_seen  pkt  vdig  0  sg13g2_buf_2

.include ../spice/flecam_core.spice

*------------------------------------------------------------------ analysis
.save v(vdd) v(e1) v(emid) v(vref) v(pkt)
+     v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.out1) v(xdut.xcore.out2)
+     v(xdut.xcore.gst1) v(xdut.xcore.gst2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
+     v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2) v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2)
+     v(xdut.xcore.xcmp1_d1) v(xdut.xcore.xcmp1_d2) v(xdut.xcore.xcmp2_d1) v(xdut.xcore.xcmp2_d2)
.options reltol=1e-4
.tran 100p {100n + 10 * (15n + 25n * (1 - rail))} uic

*------------------------------------------------------------------ runs
* As in loop.sp, each run writes every vector it saved, under whichever
* spelling of the comparator nodes the netlist has.
.control
echo "electrode_ohm = $&electrode_ohm"
echo "electrode_farad = $&electrode_farad"
echo "stim_step_v = $&stim_step_v"
run
write waves.raw
rusage time

alter vstep dc = $&stim_step_v
delete all
save v(e1) v(emid)
save v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2) v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2)
save v(xdut.xcore.xcmp1_d1) v(xdut.xcore.xcmp1_d2) v(xdut.xcore.xcmp2_d1) v(xdut.xcore.xcmp2_d2)
run
write waves_low.raw
rusage time
quit
.endc

.end
