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
* IREF comes from a PMOS mirror on its own supply, as from a reference
* block, so that the pin takes no current once the macro lifts it to VDD.
viref    iref_supply   0  {vdd}
iiref    iref_diode    0  10u
xmref    iref_diode    iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
xmout    iref_out      iref_diode  iref_supply  iref_supply  sg13_lv_pmos  w=8u l=2u ng=1 m=1
vipin    iref_out      iref  0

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

*------------------------------------------------------------------ device stress
* Every terminal node of the macro, for model/stress.py, under its schematic
* name and its name in the flat extracted core (xdut.xcore.xcmp1.d1 becomes
* xdut.xcore.xcmp1_d1). ngspice drops the .save of a node it does not find,
* so each run keeps the spelling of its own netlist. Written from a schematic
* run by 'python3 model/stress.py --dir RUN --save-lines' and rewritten with
* it when a net under xdut changes, since the check fails on a node it cannot
* find.
.save v(e1) v(e2) v(en) v(iref) v(pd) v(pkt)
+     v(pol) v(run) v(short) v(vdd) v(vddh) v(vref)
+     v(vstim) v(xdut.gen) v(xdut.genb) v(xdut.ghs1) v(xdut.ghs1b) v(xdut.ghs2)
+     v(xdut.ghs2b) v(xdut.gls1) v(xdut.gls1b) v(xdut.gls2) v(xdut.gls2b) v(xdut.gsh1)
+     v(xdut.gsh1b) v(xdut.gsh2) v(xdut.gsh2b) v(xdut.ibias1) v(xdut.ibias2) v(xdut.ret)
+     v(xdut.sen) v(xdut.senb) v(xdut.spol) v(xdut.spolb) v(xdut.ssh) v(xdut.sshb)
+     v(xdut.top) v(xdut.xbias.a1) v(xdut.xbias.a2) v(xdut.xbias.g) v(xdut.xbias.pdb) v(xdut.xcore.c1)
+     v(xdut.xcore.c2) v(xdut.xcore.grs1) v(xdut.xcore.grs1b) v(xdut.xcore.grs2) v(xdut.xcore.grs2b) v(xdut.xcore.gst1)
+     v(xdut.xcore.gst1b) v(xdut.xcore.gst2) v(xdut.xcore.gst2b) v(xdut.xcore.ors1) v(xdut.xcore.ors2) v(xdut.xcore.ost1)
+     v(xdut.xcore.ost2) v(xdut.xcore.out1) v(xdut.xcore.out2) v(xdut.xcore.r) v(xdut.xcore.rb) v(xdut.xcore.s)
+     v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.sb) v(xdut.xcore.state) v(xdut.xcore.stateb) v(xdut.xcore.xbbm.o1a)
+     v(xdut.xcore.xbbm.o1b) v(xdut.xcore.xbbm.o1n) v(xdut.xcore.xbbm.o2a) v(xdut.xcore.xbbm.o2b) v(xdut.xcore.xbbm.o2c) v(xdut.xcore.xbbm.r1a)
+     v(xdut.xcore.xbbm.r1n) v(xdut.xcore.xbbm.r2a) v(xdut.xcore.xbbm.r2n) v(xdut.xcore.xbbm_o1a) v(xdut.xcore.xbbm_o1b) v(xdut.xcore.xbbm_o1n)
+     v(xdut.xcore.xbbm_o2a) v(xdut.xcore.xbbm_o2b) v(xdut.xcore.xbbm_o2c) v(xdut.xcore.xbbm_r1a) v(xdut.xcore.xbbm_r1n) v(xdut.xcore.xbbm_r2a)
+     v(xdut.xcore.xbbm_r2n) v(xdut.xcore.xclamp1.a) v(xdut.xcore.xclamp1.b) v(xdut.xcore.xclamp1.g) v(xdut.xcore.xclamp1.x) v(xdut.xcore.xclamp1.y)
+     v(xdut.xcore.xclamp1_a) v(xdut.xcore.xclamp1_b) v(xdut.xcore.xclamp1_g) v(xdut.xcore.xclamp1_x) v(xdut.xcore.xclamp1_y) v(xdut.xcore.xclamp2.a)
+     v(xdut.xcore.xclamp2.b) v(xdut.xcore.xclamp2.g) v(xdut.xcore.xclamp2.x) v(xdut.xcore.xclamp2.y) v(xdut.xcore.xclamp2_a) v(xdut.xcore.xclamp2_b)
+     v(xdut.xcore.xclamp2_g) v(xdut.xcore.xclamp2_x) v(xdut.xcore.xclamp2_y) v(xdut.xcore.xcmp1.cs) v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2)
+     v(xdut.xcore.xcmp1.e) v(xdut.xcore.xcmp1.f) v(xdut.xcore.xcmp1.o2) v(xdut.xcore.xcmp1.pdb) v(xdut.xcore.xcmp1_cs) v(xdut.xcore.xcmp1_d1)
+     v(xdut.xcore.xcmp1_d2) v(xdut.xcore.xcmp1_e) v(xdut.xcore.xcmp1_f) v(xdut.xcore.xcmp1_o2) v(xdut.xcore.xcmp1_pdb) v(xdut.xcore.xcmp2.cs)
+     v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2) v(xdut.xcore.xcmp2.e) v(xdut.xcore.xcmp2.f) v(xdut.xcore.xcmp2.o2) v(xdut.xcore.xcmp2.pdb)
+     v(xdut.xcore.xcmp2_cs) v(xdut.xcore.xcmp2_d1) v(xdut.xcore.xcmp2_d2) v(xdut.xcore.xcmp2_e) v(xdut.xcore.xcmp2_f) v(xdut.xcore.xcmp2_o2)
+     v(xdut.xcore.xcmp2_pdb) v(xdut.xcore.xdrs1.mid) v(xdut.xcore.xdrs1_mid) v(xdut.xcore.xdrs2.mid) v(xdut.xcore.xdrs2_mid) v(xdut.xcore.xdst1.mid)
+     v(xdut.xcore.xdst1_mid) v(xdut.xcore.xdst2.mid) v(xdut.xcore.xdst2_mid) v(xdut.xcore.xls_run.a) v(xdut.xcore.xls_run.b) v(xdut.xcore.xls_run.inb)
+     v(xdut.xcore.xls_run.x1) v(xdut.xcore.xls_run.x2) v(xdut.xcore.xls_run_a) v(xdut.xcore.xls_run_b) v(xdut.xcore.xls_run_inb) v(xdut.xcore.xls_run_x1)
+     v(xdut.xcore.xls_run_x2) v(xdut.xcore.xls_state.a) v(xdut.xcore.xls_state.b) v(xdut.xcore.xls_state.inb) v(xdut.xcore.xls_state.x1) v(xdut.xcore.xls_state.x2)
+     v(xdut.xcore.xls_state_a) v(xdut.xcore.xls_state_b) v(xdut.xcore.xls_state_inb) v(xdut.xcore.xls_state_x1) v(xdut.xcore.xls_state_x2) v(xdut.xcore.xtoggle.delay)
+     v(xdut.xcore.xtoggle.delayb) v(xdut.xcore.xtoggle.drive) v(xdut.xcore.xtoggle.equal) v(xdut.xcore.xtoggle.pk1) v(xdut.xcore.xtoggle.rc) v(xdut.xcore.xtoggle.rst1)
+     v(xdut.xcore.xtoggle.rst2) v(xdut.xcore.xtoggle.runb) v(xdut.xcore.xtoggle.set1) v(xdut.xcore.xtoggle.setp) v(xdut.xcore.xtoggle.xn1) v(xdut.xcore.xtoggle.xn2)
+     v(xdut.xcore.xtoggle.xp) v(xdut.xcore.xtoggle_delay) v(xdut.xcore.xtoggle_delayb) v(xdut.xcore.xtoggle_drive) v(xdut.xcore.xtoggle_equal) v(xdut.xcore.xtoggle_pk1)
+     v(xdut.xcore.xtoggle_rc) v(xdut.xcore.xtoggle_rst1) v(xdut.xcore.xtoggle_rst2) v(xdut.xcore.xtoggle_runb) v(xdut.xcore.xtoggle_set1) v(xdut.xcore.xtoggle_setp)
+     v(xdut.xcore.xtoggle_xn1) v(xdut.xcore.xtoggle_xn2) v(xdut.xcore.xtoggle_xp) v(xdut.xden.mid) v(xdut.xdhs1.mid) v(xdut.xdhs2.mid)
+     v(xdut.xdls1.mid) v(xdut.xdls2.mid) v(xdut.xdsh1.mid) v(xdut.xdsh2.mid) v(xdut.xls_en.a) v(xdut.xls_en.b)
+     v(xdut.xls_en.inb) v(xdut.xls_en.x1) v(xdut.xls_en.x2) v(xdut.xls_pol.a) v(xdut.xls_pol.b) v(xdut.xls_pol.inb)
+     v(xdut.xls_pol.x1) v(xdut.xls_pol.x2) v(xdut.xls_short.a) v(xdut.xls_short.b) v(xdut.xls_short.inb) v(xdut.xls_short.x1)
+     v(xdut.xls_short.x2)

*------------------------------------------------------------------ analysis
.save v(vdd) v(e1) v(emid) v(vref) v(pkt)
+     v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.c1) v(xdut.xcore.c2)
+     v(xdut.xcore.gst1) v(xdut.xcore.gst2) v(xdut.xcore.grs1) v(xdut.xcore.grs2)
+     v(xdut.xcore.xcmp1.d1) v(xdut.xcore.xcmp1.d2) v(xdut.xcore.xcmp2.d1) v(xdut.xcore.xcmp2.d2)
+     v(xdut.xcore.xcmp1_d1) v(xdut.xcore.xcmp1_d2) v(xdut.xcore.xcmp2_d1) v(xdut.xcore.xcmp2_d2)
* The charge slope is a difference of about 0.1 % between two runs, which
* the default tolerance blurs by several fC/V, hence the tighter reltol.
.options reltol=1e-4
.tran 100p {100n + 10 * (15n + 25n * (1 - rail))} uic

*------------------------------------------------------------------ runs
* Each run writes every vector it saved and names none, because a node inside
* a core leaf is renamed once the core is extracted and a missing vector voids
* the run. model/measure.py forms the comparator trips (d2 - d1 of each first
* stage) from whichever spelling is there. The second run saves only the
* electrode and the trips, to keep its raw file small.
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
