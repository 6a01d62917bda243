FLECAM biphasic pulse, terminal edge against the clock
*-------------------------------------------------------------------------------
* pulse_phase.sp    Whole pulse with PKT and the clock saved
*-------------------------------------------------------------------------------
.param rail        = 1
.param r_electrode = 10k
.param c_electrode = 100n
.csparam electrode_ohm   = {r_electrode}
.csparam electrode_farad = {c_electrode}

*------------------------------------------------------------------ supplies
* Ramped from zero with VDD first, so that every latch starts from a defined
* power-up instead of an operating point.
* The sequencer and the input buffers have their own supply, so that
* I(vdd) is the macro's alone.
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

*------------------------------------------------------------------ clock and start
vclk     clk_in    0  pulse(0 {vdd} 13n 100p 100p 24.9n 50n)
vrst     rst_in    0  pwl(0 0 60n 0 60.1n {vdd})
vstart   start_in  0  pwl(0 0 160n 0 160.1n {vdd} 260n {vdd} 260.1n 0)
xbclk    clk    clk_in    vdig  0  sg13g2_buf_2
xbrst    rst_n  rst_in    vdig  0  sg13g2_buf_2
xbstart  start  start_in  vdig  0  sg13g2_buf_2

*------------------------------------------------------------------ sequencer
xseq     clk rst_n start pkt pd short en run pol busy done error
+        count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+        vdig 0   flecam_seq

*------------------------------------------------------------------ electrode
cpad1    e1    0     1p
cpad2    e2    0     1p
rel      e1    emid  {r_electrode}
cel      emid  e2    {c_electrode}

*------------------------------------------------------------------ macro
xdut     e1 e2 vstim iref vref pd run en pol short pkt vdd vddh 0   flecam

.include ../spice/flecam.spice
.include ../spice/flecam_seq.spice

*------------------------------------------------------------------ analysis
* The stop time allows for 64 packets a phase at up to 12 ns (rail 1) or
* 40 ns (rail 0), plus wake and drains.
.save v(vdd) v(vddh) v(vstim_source) v(vref) v(en) v(short) v(e1) v(e2) v(emid)
+     v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
+     i(vdd) i(vddh) i(vstim) v(done) v(pkt) v(clk)
+     v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+     v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
.tran 100p {1.2u + 128 * (12n + 28n * (1 - rail))} uic

.control
* The run stops when the sequencer reports the pulse done, after the
* final short; the .tran end only bounds a run that never gets there.
stop when v(done) > 0.6
echo "electrode_ohm = $&electrode_ohm"
echo "electrode_farad = $&electrode_farad"
run
let c1   = v(xdut.xcore.c1)
let c2   = v(xdut.xcore.c2)
let grs1 = v(xdut.xcore.grs1)
let grs2 = v(xdut.xcore.grs2)
write waves.raw c1 c2 grs1 grs2 v(vdd) v(vddh) v(vstim_source) v(vref) v(en) v(short) v(e1) v(e2) v(emid)
+     i(vdd) i(vddh) i(vstim) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+     v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(pkt) v(clk)
rusage time
quit
.endc

.end
