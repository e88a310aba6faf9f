# ==============================================================================
# sta.tcl
# Routed timing of the frame counter at one Liberty corner
# ==============================================================================

# One corner is loaded per run, because clock latencies can mix corners in a
# session that holds several.
set results $::env(TALLY_RESULTS)

read_liberty $::env(TALLY_LIB)
read_verilog $results/6_final.v
link_design tally_counter
read_spef $results/6_final.spef

# The SDC holds the derate
read_sdc $::env(TALLY_SDC)
set_propagated_clock [all_clocks]

# Summary lines for the figures
puts "corner $::env(TALLY_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Paths and checks for the reader
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
check_setup -verbose
