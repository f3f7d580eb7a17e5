# ==============================================================================
# timing.tcl  routed wake_seq timed at one corner
# ==============================================================================

set results $::env(FLOW_RESULTS)
set reports $::env(TIMING_REPORTS)

read_liberty $::env(TIMING_LIB)
read_verilog $results/6_final.v
link_design wake_seq
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Constraint checks
# ------------------------------------------------------------------------------

report_disabled_edges > $reports/disabled.txt
check_setup -verbose > $reports/check_setup.txt

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $reports/setup.txt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 > $reports/hold.txt

report_worst_slack -max -digits 4 > $reports/setup_worst.txt
report_worst_slack -min -digits 4 > $reports/hold_worst.txt
