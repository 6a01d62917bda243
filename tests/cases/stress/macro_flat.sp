Synthetic macro for the stress check, extracted flat
*-------------------------------------------------------------------------------
* macro_flat.sp    The macro of macro.sp as one flat subcircuit
*-------------------------------------------------------------------------------
vdd      vdd   0  1.2
vddh     vddh  0  3.3
vin      in    0  0
xdut     in  vdd  vddh  0   macro

* Written as an extraction writes it: devices renumbered, the inner net
* xinner/n named xinner_n, and parasitic capacitors.
.subckt macro in vdd vddh vss
X1       a         in        vss       vss       sg13_lv_nmos  w=1u  l=0.13u ng=1 m=1
X2       c         vdd       vdd       vdd       sg13_lv_pmos  w=1u  l=0.13u
+        ng=1 m=1
X3       b         xinner_n  vss       vss       sg13_hv_nmos  w=1u  l=0.45u
X4       vddh      xinner_e  vddh      vddh      sg13_hv_pmos  w=1u  l=0.4u
X5       xinner_n  vss       cap_cmim  w=10u l=10u
X6       a         c         rppd      w=0.5e-6 l=10e-6 b=0 m=1
C1       a         vss       5f
C2       xinner_n  vss       1.2f
C3       xinner_e  b         0.4f
.ends macro

.end
