current_design rx_ctrl

set period 20.0
set io_delay [expr {0.2 * $period}]
set asynchronous [get_ports {rst_n en gain_lo}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SYNCHRONOUS PORTS
set_input_delay -max $io_delay -clock clk [get_ports dec]
set_input_delay -min 0.0 -clock clk [get_ports dec]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS PORTS
# rst_n and en clear the synchroniser at once, and en also gates the clock. gain_lo can change
# at any time and feeds the gain flop, which lo reads one cycle later. All three are bounded to
# one period from the port, ignoring clock latency, with no hold or removal check. The release
# of rst_n and en is safe because sync[1] samples the 0 still held by sync[0], so only sync[0]
# and the gain flop can go metastable there, and each has a cycle to settle. A clock pulse
# shortened by en is safe because the sequencer is held in reset by sync[1] while en rises, and
# en falling clears sync[1] at once.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# A data pin reached only from a port with no input delay counts as unconstrained in the
# installed check_setup, even under the max delay above, so gain_lo gets a zero input delay.
set_input_delay 0.0 -clock clk [get_ports gain_lo]
