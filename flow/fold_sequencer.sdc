# ---------------------------------------------------------------------------
# fold_sequencer.sdc  1 MHz conversion clock and port budgets
# ---------------------------------------------------------------------------

current_design fold_sequencer

set period 1000.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator changes comp at the falling edge of clk, so its budget
# starts half a period in.
set_input_delay -clock clk -max [expr {0.60 * $period}] [get_ports comp]
set_input_delay -clock clk -min [expr {0.50 * $period}] [get_ports comp]
set_input_delay -clock clk -max [expr {0.20 * $period}] [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]

set_output_delay -clock clk -max [expr {0.20 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
