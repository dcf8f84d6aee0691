source /opt/signoff/sdc.tcl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and wires, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# The reset clears the registers at any time but is released by a
# processor register, so its release is timed like the other inputs, to
# recovery and removal at both edges.
set processor_inputs [get_ports {rst_n request request_write request_address[*] request_data[*] request_key[*] trim_start trim_load trim_value[*]}]
set macro_inputs [get_ports {match[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $processor_inputs $macro_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the
# tree is built. Match is valid a search delay after the rising edge that
# raises search, and is taken at the falling edge, so its budget is half a
# cycle less the input delay.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $period}] [concat $processor_inputs $macro_inputs]
set_input_delay {*}$outside -min [expr {0.05 * $period}] [concat $processor_inputs $macro_inputs]
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
