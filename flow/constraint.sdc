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

# Crossings
# Hold between the two clocks has no meaning, because they are unrelated.
set_false_path -hold -from [get_clocks clk]    -to [get_clocks divclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks clk]

# The window enable into both divclk synchronizers and the busy flag back
# are cut at the first flop, which is the one allowed to go metastable.
set_false_path -from [get_clocks clk]    -to [get_pins {edge_counter.rise_sync[0]*/D edge_counter.fall_sync[0]*/D}]
set_false_path -from [get_clocks divclk] -to [get_pins {counter_control.busy_sync.first*/D}]

# The lock monitor samples the Gray count on the falling reference edge,
# 10 ns after the divided edges it sits on in lock. A 5 ns bound keeps every
# bit settled within half of that, leaving the rest to the loop phase error
# and the skew of the two clock trees, which the bound ignores. It is also
# below the 6 ns divided period, so at most one bit is ever in flight.
set gray_settle 5.0
set_max_delay -ignore_clock_latency -from [get_clocks divclk] \
    -to [get_pins {monitor.gray_half*/D}] $gray_settle

# The edge counts stop no later than the busy flag falls and are taken four
# reference edges after its synchronizer first catches it low. One reference
# period bounds them with a margin of four.
set count_settle $reference_period
set_max_delay -ignore_clock_latency -from [get_clocks divclk] \
    -to [get_pins {counter_control.count*/D}] $count_settle

# Reset is released while en is low and the oscillator, so divclk, is still.
# A stray divided edge at release would only offset counts that are taken
# as differences or cleared when a window opens.
set_false_path -from [get_ports rst_n] -to [get_clocks divclk]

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
