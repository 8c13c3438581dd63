# ROUTED DESIGN AT ONE CORNER
# flow/run.sh sets LIBERTY, NETLIST, SPEF and SDC.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design trim_search
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
