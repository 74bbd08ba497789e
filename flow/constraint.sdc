current_design waira_logic

# clocks from the CML dividers, rising edges aligned
create_clock -name clk_logic -period 5.0 [get_ports clk_logic]
create_clock -name clk_word -period 2.5 [get_ports clk_word]
set_clock_uncertainty 0.05 [all_clocks]

# 5% on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# word from the cmos demultiplexer on clk_word
set_input_delay -clock clk_word -max 0.5 [get_ports data*]
set_input_delay -clock clk_word -min 0.0 [get_ports data*]

# register bus and control outputs on clk_logic
set bus_inputs [get_ports {address* write_data* write_enable}]
set_input_delay -clock clk_logic -max 1.0 $bus_inputs
set_input_delay -clock clk_logic -min 0.0 $bus_inputs
set_output_delay -clock clk_logic -max 1.0 [all_outputs]
set_output_delay -clock clk_logic -min 0.0 [all_outputs]

# the event counts and vi flags change at any time and enter two-flop synchronisers,
# so they keep a bound of one clk_word period and no hold check
set asynchronous_inputs [get_ports {fd_up_c* fd_dn_c* fd_up_f* fd_dn_f* vi_low vi_high}]
set_input_delay -clock clk_logic 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 2.5 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# reset is asserted asynchronously and released through reset_sync in each domain
set_input_delay -clock clk_logic 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
