source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparators decide after phc rises, which follows the rising edge of clk at the macro,
# ahead of this block's tree. d's largest delay is phc's at ss, 1.08 V and 85 C (1.21 ns under
# the drawn slices) plus the decision limit of the specification, 1.5 ns; its least is the
# earliest decision seen, at 200 mV at ff on the schematic (phc 0.55 ns, decision 0.15 ns).
set comparators [get_ports {d[*]}]
set_input_delay -clock clk -min 0.69 $comparators
set_input_delay -clock clk -max 2.71 $comparators

# Control comes from SoC registers on the same clock and is static while a self-test runs.
# It gets 30 percent of the cycle from the registers' mean clock arrival, and no hold credit.
set outside [at_mean_arrival clk]
set control [get_ports {rst_n start fast single ramps[*] trim[*] hist_addr[*]}]
set_input_delay {*}$outside -min 0.0 $control
set_input_delay {*}$outside -max 1.5 $control

# the analog macro's control pins and the SoC's registers take the same 30 percent
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 1.5 [all_outputs]

# A bin is read through a static address while busy is low, and hist_data is taken
# two cycles after hist_addr changes, so the read path has two cycles.
set_multicycle_path 2 -setup -from [get_ports {hist_addr[*]}] -to [get_ports {hist_data[*]}]
set_multicycle_path 1 -hold -from [get_ports {hist_addr[*]}] -to [get_ports {hist_data[*]}]
