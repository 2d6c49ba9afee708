# dsm_digital at the fastest mode (wider, 64 MHz)
current_design dsm_digital

set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]

# On-chip variation, 5 % either way on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Quantizer latches
# qa and qb move after the comparators decide at the falling clock edge. The
# decision takes about 1 ns at slow_cold, and 3 ns covers the latch and wire.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {qa qb}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {qa qb}]

# Asynchronous pins
# rst_n and the mode pins are synchronised inside. The budget only bounds
# their wire into the first flops.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n narrow_pin wider_pin}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n narrow_pin wider_pin}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {qa qb rst_n narrow_pin wider_pin}]

# Outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst drives the reset switch gates of both integrators (about 60 um of NMOS
# gate in integrator1 alone), so it gets the largest estimated load.
set_load 0.2 [get_ports rst]
set_load 0.05 [get_ports {narrow wider code[*] valid error}]
