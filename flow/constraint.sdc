current_design dilstim_seq

set period 1000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host words, read at an accepted start and while a pulse runs
# They are static pins that the host writes well before a start, so they have no hold
# check: hold repair on them only added delay cells, which leak in standby.
set words [get_ports {code[*] tph[*] tgap[*] tsh[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $words
set_input_delay -clock clk -min 0 $words
set_false_path -hold -from $words

# start, en and vddl_ok are asynchronous to clk and are synchronised inside, so they
# keep a bound on the path to the first register but no hold check
set async_inputs [get_ports {start en vddl_ok}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs [expr {0.5 * $period}]
set_false_path -hold -from $async_inputs

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
