# Calibration logic: VCO/8 and the 74.25 MHz reference
current_design cal_fsm

set clk_period 6.5
set ref_period 13.468
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Clock crossings
# The two clocks are asynchronous. Only ref/4 crosses, into the synchroniser's first stage. We
# keep that path within one clk period, without the clock trees, instead of cutting it, so a
# long wire to the synchroniser would still show.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk]
# The crossing has no hold relation.
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# rst_n comes from outside the chip with no clock. In the clk domain it clears only the reset
# synchroniser. The ref/4 divider may leave reset on any ref_clk edge, because its phase does
# not matter.
set_input_delay [expr {$clk_period * $io_share}] -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
