current_design trim_sar

# Channel clock, 622.08 MHz divided by 8
set period 12.860
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set inputs [list [get_ports rst_n] [get_ports cmp]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.02 [all_outputs]
set_max_fanout 16 [current_design]

# Port budgets
# cmp comes from the latch that strobe clocks, so it cannot move before a register's
# clock-to-output and the latch's decision after the edge. We give the latch 5 ns to
# resolve and take 1 ns as its earliest change. rst_n is released by the chip's reset
# logic in the same clock domain and gets the same window.
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The DAC switches, the latch and the blanking switch need 4 ns before the next edge.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
