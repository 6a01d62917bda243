*-------------------------------------------------------------------------------
* flecam_seq.spice    Sequencer cosimulation with bridges and buffers
*-------------------------------------------------------------------------------

.subckt flecam_seq clk rst_n start pkt pd short en run pol busy done error
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ vdd vss

*------------------------------------------------------------------ input receivers
* Each input is received by a kit buffer, so that PKT and the clock see a real
* gate load and the threshold follows the supply. The deck that includes this
* file must also include the kit's standard-cell netlist.
xrx_clk    rx_clk    clk    vdd  vss  sg13g2_buf_1
xrx_rst_n  rx_rst_n  rst_n  vdd  vss  sg13g2_buf_1
xrx_start  rx_start  start  vdd  vss  sg13g2_buf_1
xrx_pkt    rx_pkt    pkt    vdd  vss  sg13g2_buf_1

ain  [%vd(rx_pkt vss) %vd(rx_start vss) %vd(rx_rst_n vss) %vd(rx_clk vss)]
+    [d_pkt d_start d_rst_n d_clk]  seq_adc

.model seq_adc adc_bridge  in_low     = {vdd/2}  in_high    = {vdd/2}
+                          rise_delay = 10p      fall_delay = 10p

*------------------------------------------------------------------ sequencer
* The input vector is listed from its most significant bit, clk being din[0].
aseq [d_pkt d_start d_rst_n d_clk]
+    [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+     d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+     d_error d_done d_busy d_pol d_run d_en d_short d_pd]
+    seq_logic

.model seq_logic d_cosim  simulation = "$ROOT/build/cosim/flecam_seq_top.so"
+                         delay      = 10p

*------------------------------------------------------------------ output bridges
aout [d_pd d_short d_en d_run d_pol d_busy d_done d_error
+     d_count0 d_count1 d_count2 d_count3 d_count4 d_count5
+     d_count6 d_count7 d_count8 d_count9 d_count10 d_count11]
+    [%vd(a_pd vss) %vd(a_short vss) %vd(a_en vss) %vd(a_run vss)
+     %vd(a_pol vss) %vd(a_busy vss) %vd(a_done vss) %vd(a_error vss)
+     %vd(a_count0 vss) %vd(a_count1 vss) %vd(a_count2 vss) %vd(a_count3 vss)
+     %vd(a_count4 vss) %vd(a_count5 vss) %vd(a_count6 vss) %vd(a_count7 vss)
+     %vd(a_count8 vss) %vd(a_count9 vss) %vd(a_count10 vss) %vd(a_count11 vss)]
+    seq_dac

.model seq_dac dac_bridge  out_low = 0        out_high   = {vdd}  out_undef = {vdd/2}
+                          t_rise  = 100p     t_fall     = 100p   input_load = 1f

*------------------------------------------------------------------ output buffers
xbuf_pd       pd       a_pd       vdd  vss  sg13g2_buf_2
xbuf_short    short    a_short    vdd  vss  sg13g2_buf_2
xbuf_en       en       a_en       vdd  vss  sg13g2_buf_2
xbuf_run      run      a_run      vdd  vss  sg13g2_buf_2
xbuf_pol      pol      a_pol      vdd  vss  sg13g2_buf_2
xbuf_busy     busy     a_busy     vdd  vss  sg13g2_buf_2
xbuf_done     done     a_done     vdd  vss  sg13g2_buf_2
xbuf_error    error    a_error    vdd  vss  sg13g2_buf_2
xbuf_count0   count0   a_count0   vdd  vss  sg13g2_buf_2
xbuf_count1   count1   a_count1   vdd  vss  sg13g2_buf_2
xbuf_count2   count2   a_count2   vdd  vss  sg13g2_buf_2
xbuf_count3   count3   a_count3   vdd  vss  sg13g2_buf_2
xbuf_count4   count4   a_count4   vdd  vss  sg13g2_buf_2
xbuf_count5   count5   a_count5   vdd  vss  sg13g2_buf_2
xbuf_count6   count6   a_count6   vdd  vss  sg13g2_buf_2
xbuf_count7   count7   a_count7   vdd  vss  sg13g2_buf_2
xbuf_count8   count8   a_count8   vdd  vss  sg13g2_buf_2
xbuf_count9   count9   a_count9   vdd  vss  sg13g2_buf_2
xbuf_count10  count10  a_count10  vdd  vss  sg13g2_buf_2
xbuf_count11  count11  a_count11  vdd  vss  sg13g2_buf_2

.ends flecam_seq
