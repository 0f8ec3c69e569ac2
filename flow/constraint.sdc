# ---------------------------------------------------------------------------
# constraint.sdc   clocks and port budgets of pll_ctrl
# ---------------------------------------------------------------------------
current_design pll_ctrl

# Clocks
set reference_period 20.0
set divided_period   6.0

create_clock -name clk -period $reference_period [get_ports clk]

# The fastest divided clock the band search can see is band 31 at Vmid at
# the ff corner, 2.22 to 2.39 GHz over the control range, or at most
# 149 MHz (6.7 ns) after the divide-by-16. The 6 ns period leaves a margin.
create_clock -name divclk -period $divided_period [get_ports divclk]

# The edge counts are read in the clk domain only after the counter's busy
# flag, taken through a synchronizer, has been low for three reference
# cycles, so the two clocks are not timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks divclk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Drive and load
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
set_input_delay  -clock clk -max [expr {0.25 * $reference_period}] $data_inputs
set_input_delay  -clock clk -min [expr {0.05 * $reference_period}] $data_inputs
set_output_delay -clock clk -max [expr {0.25 * $reference_period}] [all_outputs]
set_output_delay -clock clk -min 0.0                               [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
