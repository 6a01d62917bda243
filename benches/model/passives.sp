FLECAM unit capacitors and sense resistors for the error model
*-------------------------------------------------------------------------------
* passives.sp    Unit capacitance and sense resistance of each path
*-------------------------------------------------------------------------------

*------------------------------------------------------------------ unit capacitors
* Each plate is driven at VREF with a 1 MHz test signal and the other held.
vc1      c1  0  dc 0.3 ac 1
vc2      c2  0  dc 0.3 ac 0
xarray   c1  c2  0   capacitor_array

*------------------------------------------------------------------ sense resistors
* 30 mV across each, about the drop at 300 uA.
vs1      s1  0  0.33
vp1      p1  0  0.30
vs2      s2  0  0.33
vp2      p2  0  0.30
xr1      s1  p1  0   sense_resistor
xr2      s2  p2  0   sense_resistor

.control
op
let r1 = 0.03 / i(vp1)
let r2 = 0.03 / i(vp2)
echo "sense_ohm_1 = $&r1"
echo "sense_ohm_2 = $&r2"
ac lin 1 1meg 1meg
let f1 = imag(i(vc1)) / (-2 * pi * 1e6)
echo "unit_farad_1 = $&f1"
alter vc1 ac = 0
alter vc2 ac = 1
ac lin 1 1meg 1meg
let f2 = imag(i(vc2)) / (-2 * pi * 1e6)
echo "unit_farad_2 = $&f2"
rusage time
quit
.endc

.end
