read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design rimtrip_logic

set ::clock_tree_built 1
read_sdc $env(SDC)
read_spef $env(SPEF)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
