read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design rimtrip_logic

set ::clock_tree_built 1
read_sdc $env(SDC)
read_spef $env(SPEF)
read_vcd -scope $env(SCOPE) $env(VCD)

report_activity_annotation
report_power -digits 6
