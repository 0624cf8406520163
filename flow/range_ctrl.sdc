# ------------------------------------------------------------------
# range_ctrl.sdc   monitor logic clock and port budgets
# ------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set period_ns 30517.578
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set inputs  [lsearch -inline -all -not -exact [all_inputs -no_clocks] [get_ports cmp]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period_ns}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period_ns}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The comparator's dec is asynchronous and meets a two-flop synchroniser,
# so only its wire delay to the first flop is bounded.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
