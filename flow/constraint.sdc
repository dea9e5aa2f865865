source /opt/signoff/sdc.tcl

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# The neighbouring blocks drive through a buf_4 and present a short wire and a
# gate (10 fF) on each output.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every port faces another block of the macro on clk, so the outside takes
# 40 % of the period at either end, counted from the mean clock arrival at the
# registers. The small minimum delays keep the ports in hold repair. cal_start
# is asynchronous, and its budget only bounds the wire to the synchroniser.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $inputs
set_input_delay {*}$outside -min [expr {0.02 * $period}] $inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
