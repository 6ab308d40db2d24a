# ============================================================================
# constraint.sdc        pll_ctrl clocks, ports and crossings
# ============================================================================

# ---------------------------------------------------------------- clocks

create_clock -name clk -period 16.0 [get_ports clk]

# fb is 125 MHz in lock. Every band lies within 1 GHz of 4 GHz, so fb stays
# below 156 MHz (6.4 ns) while the band search runs, and 6 ns covers it.
create_clock -name fb -period 6.0 [get_ports fb]

# win pulses at most once a reference cycle
create_clock -name win -period 8.0 [get_ports win]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports

set register_inputs [get_ports {addr[*] wdata[*] we}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -max 4.0 -clock clk $register_inputs
set_input_delay  -min 0.0 -clock clk $register_inputs
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The asynchronous inputs get a zero delay on clk only so that each has a
# clock. The exceptions below replace every check that it would bring.
set_input_delay 0.0 -clock clk [get_ports {reg_good fbq rst_n}]

# ---------------------------------------------------------------- crossings

# reg_good, fb, fbq and win are sampled by two-flop synchronisers on clk.
# Each keeps a bound of 2 ns to its first stage, so that fb and fbq are
# sampled together, and has no hold relation to clk.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {reg_good fb fbq win}] -to [get_clocks clk]
set_false_path -hold -from [get_ports {reg_good fb fbq win}] -to [get_clocks clk]

# The win count is a Johnson code that moves one bit a pulse. Its skew into
# win_count_meta must stay well below the 8 ns between pulses, so that clk
# never samples a code two steps apart. The clocks have no hold relation.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks win] -to [get_clocks clk]
set_false_path -hold -from [get_clocks win] -to [get_clocks clk]

# fb_count[2] reaches clk through the two-flop fb_div_sync, with no hold
# relation between the two clocks.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# rst_n is released into clk through reset_sync, and the win and fb counters
# may start at any release, so the reset keeps a bound and no removal check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
