current_design coral_rx_ctrl

# SERIAL CLOCK
set period 20.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.2 [get_clocks sclk]

# PORTS
set_input_delay [expr {0.2 * $period}] -clock sclk [get_ports {sdi load rst_n}]

# An upstream register in a chain drives sdi about 0.2 ns after the same edge, so sdi and
# load are held for hold at zero delay. rst_n is released with sclk stopped or load high.
set_input_delay -min 0 -clock sclk [get_ports {sdi load}]
set_output_delay [expr {0.2 * $period}] -clock sclk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
