#-------------------------------------------------------------------------------
# sta_corner.tcl    Derated slack of the routed sequencer at one corner
#-------------------------------------------------------------------------------

# Each corner is timed in its own session with its own Liberty, so that no
# latency or derate mixes corners.
set results $::env(FLOW_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every path group is reported, and its worst path is read by
# flow_figures.py. The worst-slack command missed the max-delay paths in a
# trial run, so the reports are read instead.
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
