Synthetic macro for the stress check
*-------------------------------------------------------------------------------
* macro.sp    Two levels of lv and hv devices under xdut
*-------------------------------------------------------------------------------
vdd      vdd   0  1.2
vddh     vddh  0  3.3
vin      in    0  0
xdut     in  vdd  vddh  0   macro

.subckt macro in vdd vddh vss
xm1      a      in     vss    vss     sg13_lv_nmos  w=1u  l=0.13u ng=1 m=1
xm2      c      vdd    vdd    vdd     sg13_lv_pmos  w=1u  l=0.13u
+        ng=1 m=1
* spare line
xinner   b      vss    vddh                         inner
cw_a     a      vss    5f    $ wire load
xr1      a      c      rppd  w=0.5e-6 l=10e-6 b=0 m=1
.ends macro

.subckt inner b vss vddh
xm3      b      n      vss    vss     sg13_hv_nmos  w=1u  l=0.45u
xm4      vddh   e      vddh   vddh    sg13_hv_pmos  w=1u  l=0.4u
xc1      n      vss    cap_cmim  w=10u l=10u
.ends inner

.end
