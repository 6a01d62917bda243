FLECAM comparator noise for the error model
*-------------------------------------------------------------------------------
* noise.sp    Comparator input noise at its trip point
*-------------------------------------------------------------------------------

*------------------------------------------------------------------ supplies
vdd      vdd       0       {vdd}
vsup     isup      0       {vdd}
vpd      pd        0       0

*------------------------------------------------------------------ reference and bias
iref     isup      iref    10u
rref     isup      iref    10meg
vref     vref      0       0.3
xbias    iref      pd      ibias1  ibias2  vdd   0   bias
rspare   ibias2    vdd     1meg

*------------------------------------------------------------------ input at its trip point
* The input sits at VREF, where the comparator is in its linear region, and
* the output drives the toggle's input.
vin      inp       0       dc 0.3 ac 1
xcmp     inp       vref    out     ibias1  pd    vdd   0   comparator
xload    load_out  out     vdd   0   sg13g2_inv_1
cwire    out       0       10f

*------------------------------------------------------------------ analysis
* ngspice has no periodic noise analysis, so the figure is an estimate: the
* input-referred noise of the linear comparator from 10 kHz to 1 GHz, about
* the bandwidth that the 6.8 to 40 mV/ns ramp sees during the loop delay.
.control
noise v(out) vin dec 10 10k 1g
setplot noise2
let input_noise_v = sqrt(inoise_total)
echo "input_noise_v = $&input_noise_v"
rusage time
quit
.endc

.end
