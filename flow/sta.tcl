# Routed sequencer at one corner, from the Liberty in LIBERTY and the ORFS results in RESULTS

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design slodrop_sequencer
# the SDC carries the clock, the port delays and the 5% derate
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "== check_setup"
check_setup -verbose

puts "== max"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -max -digits 3

puts "== min"
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -min -digits 3

puts "== end"
