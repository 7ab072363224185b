# ==============================================================================
# timing_sta.tcl  setup and hold estimate of the mapped vx_ctrl
# ==============================================================================

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

read_liberty $liberty
read_verilog build/timing/vx_ctrl_buffered.v
link_design vx_ctrl

# ------------------------------------------------------------------------------
# Clocks and ports
# ------------------------------------------------------------------------------

create_clock -name clk312 -period 3.2 [get_ports clk312]
create_generated_clock -name clk156 -source [get_ports clk312] -divide_by 2 [get_ports clk156]
set_clock_uncertainty 0.1 [all_clocks]

set slice_ports [get_ports {word[*] mon[*] agg_word[*]}]
set apb_ports   [get_ports {psel penable pwrite paddr[*] pwdata[*] auto_start}]
set_input_delay  0.0 -clock clk312 $slice_ports
set_input_delay  0.0 -clock clk156 $apb_ports
set_output_delay 0.0 -clock clk156 [all_outputs]
set_false_path -from [get_ports rst_n]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]

# ------------------------------------------------------------------------------
# Derate and report
# ------------------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
