# Sequencer timing at CLKO
current_design sequencer

set clk_period 406.9
create_clock -name clko -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n dh dl}]
set_load 0.01 [all_outputs]

# Comparator decisions
set_input_delay -clock clko -max 25 [get_ports {dh dl}]
set_input_delay -clock clko -min 10 [get_ports {dh dl}]

# Mode drivers and code bus
# The mode drivers switch in the gap before the phase clocks, so every output must settle
# within 5 ns of the CLKO edge that launched it, the gap's least.
set_output_delay -clock clko -max [expr {$clk_period - 5}] [all_outputs]
set_output_delay -clock clko -min 0 [all_outputs]

# Asynchronous reset
# rst_n clears the release synchroniser at any time and its release is synchronised inside,
# so it keeps only a bound on its wire and no hold or removal check.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
