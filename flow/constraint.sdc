current_design cal_sequencer

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# CAL and SHORT reach all sixteen latches across the macro, an estimated 100 fF
# with the wire.
set_load 0.1 [get_ports {CAL SHORT}]

# latch outputs
# Budget half a period for Q to settle after the edge that raises SAE_CAL. Q
# changes no sooner than that edge's clock-to-output delay.
set_input_delay -max [expr $clk_period * 0.5] -clock clk [get_ports {Q[*]}]
set_input_delay -min 0.2 -clock clk [get_ports {Q[*]}]

# calibration outputs
set_output_delay -max [expr $clk_period * 0.2] -clock clk [get_ports {CAL SHORT SAE_CAL TRIM[*] BUSY}]
set_output_delay -min 0.0 -clock clk [get_ports {CAL SHORT SAE_CAL TRIM[*] BUSY}]

# asynchronous reset
# RST_N comes from outside the clock domain. Only the first stage of the release
# synchroniser changes at the first edge after release, so the path needs only a
# bound on its spread.
set_input_delay 0.0 -clock clk [get_ports RST_N]
set_max_delay -ignore_clock_latency [expr $clk_period * 0.5] -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
