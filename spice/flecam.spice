* FLECAM stimulator output macro
*-------------------------------------------------------------------------------
* flecam.spice    Stimulator macro with bias and bridge
*-------------------------------------------------------------------------------

.include flecam_core.spice

.subckt flecam e1 e2 vstim iref vref pd run en pol short pkt vdd vddh vss

*------------------------------------------------------------------ bias and core
xbias    iref   pd     ibias1  ibias2  vdd  vss        bias
xcore    ret    vref   ibias1  ibias2  run  pd  pkt  vdd  vddh  vss   flecam_core

*------------------------------------------------------------------ level shifters
* EN uses the asymmetric shifter so that the bridge stays open while VDD is down.
xls_en     en     sen    senb    vdd  vddh  vss        level_shifter_en
xls_pol    pol    spol   spolb   vdd  vddh  vss        level_shifter
xls_short  short  ssh    sshb    vdd  vddh  vss        level_shifter

*------------------------------------------------------------------ drivers
* Not the core's driver: an on switch PMOS returns its channel charge through
* its gate when the pins fall, so the last stage must hold the gate at VSS.
xden     sen    gen    genb    vddh  vss               bridge_driver
xdhs1    spol   ghs1   ghs1b   vddh  vss               bridge_driver
xdls2    spol   gls2   gls2b   vddh  vss               bridge_driver
xdhs2    spolb  ghs2   ghs2b   vddh  vss               bridge_driver
xdls1    spolb  gls1   gls1b   vddh  vss               bridge_driver
xdsh1    ssh    gsh1   gsh1b   vddh  vss               bridge_driver
xdsh2    ssh    gsh2   gsh2b   vddh  vss               bridge_driver

*------------------------------------------------------------------ bridge
* POL = 0 is cathodic (VSTIM to E2, E1 to RET), POL = 1 anodic.
xen      vstim  top    gen     genb   vddh  vss        switch_bridge
xhs1     top    e1     ghs1    ghs1b  vddh  vss        switch_bridge
xhs2     top    e2     ghs2    ghs2b  vddh  vss        switch_bridge
xls1     e1     ret    gls1    gls1b  vddh  vss        switch_bridge
xls2     e2     ret    gls2    gls2b  vddh  vss        switch_bridge
xsh1     e1     vss    gsh1    gsh1b  vddh  vss        switch_short
xsh2     e2     vss    gsh2    gsh2b  vddh  vss        switch_short

*------------------------------------------------------------------ wire loads
* Estimates for a bridge placed beside the core; removed once the macro is drawn.
cw_top    top    vss  40f    $ 300 um of Metal3 from the EN switch to HS1 and HS2
cw_e1     e1     vss  25f    $ 200 um from the HS1, LS1, SH1 group to the pad edge
cw_e2     e2     vss  25f    $ 200 um from the HS2, LS2, SH2 group to the pad edge
cw_ret    ret    vss  20f    $ 150 um from LS1 and LS2 to the core edge
cw_sen    sen    vss  3f     $ 25 um
cw_spol   spol   vss  6f     $ 50 um to two drivers
cw_spolb  spolb  vss  6f     $ 50 um to two drivers
cw_ssh    ssh    vss  6f     $ 50 um to two drivers
cw_gen    gen    vss  8f     $ 60 um from the driver to its switch
cw_genb   genb   vss  8f     $ 60 um
cw_ghs1   ghs1   vss  8f     $ 60 um from the driver to its switch
cw_ghs1b  ghs1b  vss  8f     $ 60 um
cw_ghs2   ghs2   vss  8f     $ 60 um from the driver to its switch
cw_ghs2b  ghs2b  vss  8f     $ 60 um
cw_gls1   gls1   vss  8f     $ 60 um from the driver to its switch
cw_gls1b  gls1b  vss  8f     $ 60 um
cw_gls2   gls2   vss  8f     $ 60 um from the driver to its switch
cw_gls2b  gls2b  vss  8f     $ 60 um
cw_gsh1   gsh1   vss  8f     $ 60 um from the driver to its switch
cw_gsh1b  gsh1b  vss  8f     $ 60 um
cw_gsh2   gsh2   vss  8f     $ 60 um from the driver to its switch
cw_gsh2b  gsh2b  vss  8f     $ 60 um

.ends flecam
