FLECAM bridge and steering switches for the error model
*-------------------------------------------------------------------------------
* switches.sp    On-resistance and high-pin capacitance of each polarity
*-------------------------------------------------------------------------------
.param vstim_level = {1.0 + rail * (vddh - 1.0)}

*------------------------------------------------------------------ gates
vddh     vddh   0  {vddh}
von      gon    0  {vddh}
voff     goff   0  0

*------------------------------------------------------------------ on-resistance
* Each closed switch carries 30 mV at the level it sits at in a phase: EN and
* HS near the rail, LS and ST near VREF.
ven_a    en_a   0  {vstim_level}
ven_b    en_b   0  {vstim_level - 0.03}
vhs1_a   hs1_a  0  {vstim_level - 0.05}
vhs1_b   hs1_b  0  {vstim_level - 0.08}
vhs2_a   hs2_a  0  {vstim_level - 0.05}
vhs2_b   hs2_b  0  {vstim_level - 0.08}
vls1_a   ls1_a  0  0.36
vls1_b   ls1_b  0  0.33
vls2_a   ls2_a  0  0.36
vls2_b   ls2_b  0  0.33
vst1_a   st1_a  0  0.36
vst1_b   st1_b  0  0.33
vst2_a   st2_a  0  0.36
vst2_b   st2_b  0  0.33
xen      en_a   en_b   gon  goff  vddh  0   switch_bridge
xhs1     hs1_a  hs1_b  gon  goff  vddh  0   switch_bridge
xhs2     hs2_a  hs2_b  gon  goff  vddh  0   switch_bridge
xls1     ls1_a  ls1_b  gon  goff  vddh  0   switch_bridge
xls2     ls2_a  ls2_b  gon  goff  vddh  0   switch_bridge
xst1     st1_a  st1_b  gon  goff  vddh  0   switch_steer
xst2     st2_a  st2_b  gon  goff  vddh  0   switch_steer

*------------------------------------------------------------------ high pin, cathodic
* E2 and TOP as they stand when EN opens: HS2 closed, EN, HS1, LS2 and SH2 open.
vpin2    pin2   0  dc {vstim_level} ac 0
vhold    hold   0  {vstim_level}
vlow     low    0  0.3
xcen     hold   top2   goff  gon  vddh  0   switch_bridge
xchs2    top2   pin2   gon   goff vddh  0   switch_bridge
xchs1    top2   low    goff  gon  vddh  0   switch_bridge
xcls2    pin2   low    goff  gon  vddh  0   switch_bridge
xcsh2    pin2   0      goff  gon  vddh  0   switch_short

*------------------------------------------------------------------ high pin, anodic
vpin1    pin1   0  dc {vstim_level} ac 0
xaen     hold   top1   goff  gon  vddh  0   switch_bridge
xahs1    top1   pin1   gon   goff vddh  0   switch_bridge
xahs2    top1   low    goff  gon  vddh  0   switch_bridge
xals1    pin1   low    goff  gon  vddh  0   switch_bridge
xash1    pin1   0      goff  gon  vddh  0   switch_short

.control
op
let r_en  = 0.03 / i(ven_b)
let r_hs1 = 0.03 / i(vhs1_b)
let r_hs2 = 0.03 / i(vhs2_b)
let r_ls1 = 0.03 / i(vls1_b)
let r_ls2 = 0.03 / i(vls2_b)
let r_st1 = 0.03 / i(vst1_b)
let r_st2 = 0.03 / i(vst2_b)
echo "r_en = $&r_en"
echo "r_hs1 = $&r_hs1"
echo "r_hs2 = $&r_hs2"
echo "r_ls1 = $&r_ls1"
echo "r_ls2 = $&r_ls2"
echo "r_st1 = $&r_st1"
echo "r_st2 = $&r_st2"
alter vpin2 ac = 1
ac lin 1 1meg 1meg
let c_high2 = imag(i(vpin2)) / (-2 * pi * 1e6)
echo "c_high_cathodic = $&c_high2"
alter vpin2 ac = 0
alter vpin1 ac = 1
ac lin 1 1meg 1meg
let c_high1 = imag(i(vpin1)) / (-2 * pi * 1e6)
echo "c_high_anodic = $&c_high1"
rusage time
quit
.endc

.end
