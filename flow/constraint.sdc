#-------------------------------------------------------------------------------
# constraint.sdc    Clocks and crossings of the sequencer
#-------------------------------------------------------------------------------

current_design flecam_seq

#------------------------------------------------------------------ clocks
# PKT is a clock of its own. The healthy packet period is 9 to 33 ns, and
# 5 ns leaves room for the testbench's shortest period with margin.
create_clock -name clk -period 50.0 [get_ports clk]
create_clock -name pkt -period 5.0  [get_ports pkt]

#------------------------------------------------------------------ ports
# Start, reset and the settings come from the host's 20 MHz domain. The
# outputs drive the macro's level shifters on the same die.
set inputs [list start rst_n packets* wake_cycles* interphase_cycles* \
                 drain_cycles* short_cycles* timeout_cycles*]
set_input_delay  10.0 -clock clk [get_ports $inputs]
set_output_delay 0.0  -clock clk [all_outputs]
set_load 0.01 [all_outputs]

#------------------------------------------------------------------ crossings
# PKT to clock: the terminal, over-rate and activity flags each enter a
# two-flop synchroniser, and EN, RUN and the count are read asynchronously.
# Clock to PKT: RUN, POL, the target and the clears change only while RUN is
# low, when no PKT edge comes, except the rate-window clears, whose release
# against PKT is safe by design. Each crossing is bounded in delay alone, and
# the hold check between the unrelated clocks is dropped.
set_max_delay 5.0 -from [get_clocks pkt] -to [get_clocks clk] -ignore_clock_latency
set_max_delay 5.0 -from [get_clocks clk] -to [get_clocks pkt] -ignore_clock_latency
set_false_path -hold -from [get_clocks pkt] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks pkt]

# The reset reaches the PKT-domain clears from its port. It is released in
# sleep, with RUN low and no PKT edge to meet, so it gets the host's input
# delay plus a 10 ns bound instead of the 5 ns of the register crossings.
set_max_delay 20.0 -from [get_ports rst_n] -to [get_clocks pkt]
