# lysdelta_cal sign-off timing at one corner

# read the routed block
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design lysdelta_cal
read_spef $::env(SPEF)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]

# list what is left untimed
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
