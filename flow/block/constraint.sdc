# One clock for both adders. The slowest ss path (the fa13 ripple from B0 to
# SUM3) needs about 14.4 ns, so at 16 ns the resizer finds nothing to repair.
set period 16.0
create_clock -name clk -period $period [get_ports clk]

set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $data_inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.005 [all_outputs]
