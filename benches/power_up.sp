FLECAM power-up with the switch supply first
*-------------------------------------------------------------------------------
* power_up.sp    VDDH and VSTIM up before VDD
*-------------------------------------------------------------------------------
.param rail        = 1
.param r_electrode = 10k
.param c_electrode = 100n
.param vdd_start   = 1u
.param vdd_ramp    = 1u
.param run_end     = 2.5u
.csparam electrode_ohm   = {r_electrode}
.csparam electrode_farad = {c_electrode}
.csparam vdd_start_s     = {vdd_start}
.csparam vdd_ramp_s      = {vdd_ramp}

*------------------------------------------------------------------ supplies
* VDDH and VSTIM reach their levels at 100 ns, VDD only from vdd_start on.
* The slow VDD ramp holds the shifter inputs near their threshold for a
* while, which is where a cross-coupled shifter is least defined.
vddh     vddh          0  pwl(0 0 100n {vddh})
vstim    vstim_source  0  pwl(0 0 100n {1.0 + rail * (vddh - 1.0)})
rstim    vstim_source  vstim  1
cstim    vstim         0  100p
vdd      vdd           0  pwl(0 0 {vdd_start} 0 {vdd_start + vdd_ramp} {vdd})
vdig     vdig          0  pwl(0 0 {vdd_start} 0 {vdd_start + vdd_ramp} {vdd})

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
* The sequencer's sleep state, PD and SHORT high, which the buffers can only
* deliver once VDD is up.
xbpd     pd     vdig      vdig  0  sg13g2_buf_2
xbshort  short  vdig      vdig  0  sg13g2_buf_2
xben     en     0         vdig  0  sg13g2_buf_2
xbrun    run    0         vdig  0  sg13g2_buf_2
xbpol    pol    0         vdig  0  sg13g2_buf_2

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
.save v(vdd) v(vddh) v(vstim) v(e1) v(e2) v(emid) i(vdd) i(vddh) i(vstim)
+     v(xdut.gen) v(xdut.genb) v(xdut.gsh1) v(xdut.gsh2) v(xdut.xcore.s1) v(xdut.xcore.s2)
.tran 1n {run_end} uic

.control
echo "electrode_ohm = $&electrode_ohm"
echo "electrode_farad = $&electrode_farad"
echo "vdd_start_s = $&vdd_start_s"
echo "vdd_ramp_s = $&vdd_ramp_s"
run
write waves.raw v(vdd) v(vddh) v(vstim) v(e1) v(e2) v(emid) i(vdd) i(vddh) i(vstim)
+     v(xdut.gen) v(xdut.genb) v(xdut.gsh1) v(xdut.gsh2) v(xdut.xcore.s1) v(xdut.xcore.s2)
rusage time
quit
.endc

.end
