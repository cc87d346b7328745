# Select logic constraints

current_design bg_select

# Define a 4 MHz clock
# The select changes at most once per sample of the front end, which samples
# each electrode at a few kHz, so a 250 ns period leaves ample room.
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Time the inputs from the sequencer and the outputs to the level shifters
# The earliest arrival is taken as zero, since a sequencer on the same clock
# can change an input one clock-to-output delay after the edge.
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {rst_n en ch[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n en ch[*]}]
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports {sel[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {sel[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en ch[*]}]
set_load 0.02 [get_ports {sel[*]}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
