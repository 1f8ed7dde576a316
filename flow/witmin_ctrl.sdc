current_design witmin_ctrl

set clk_period 20.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input drivers and output loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# The delays count from the mean clock arrival at the registers, which is '-clock clk' before the
# tree and a reference pin after it ('signoff help timing'). This file is read again after the
# tree for that reason (post_cts.tcl). en, mode and rst_n reach the synchronisers and the
# asynchronous resets, pd, pd_min, pd_max, pre, cell_pre and ready go to the level shifters, and
# win, valid and multi go to the sensor's logic.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# flag comes from the comparators and mode from the sensor's logic with no clock, so like en they
# are budgeted only to keep the wires to their first synchroniser flops short.
set inputs [list [get_ports en] [get_ports mode] [get_ports rst_n] [get_ports flag*]]
set outputs [all_outputs]
set_input_delay {*}$outside -max [expr {$clk_period * $io_share}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
