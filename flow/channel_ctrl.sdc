# Channel controller constraints

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget a fifth of the period outside
# rst_n has no synchroniser in the RTL, so its release keeps this budget and
# is timed by the recovery and removal checks.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# trig, pol, test and cmp enter two-flop synchronisers, so only the wire to
# the first stage is bounded and hold is not checked.
set synchronised [get_ports {trig pol test cmp}]
set_max_delay $clk_period -ignore_clock_latency -from $synchronised
set_false_path -hold -from $synchronised

# nhold, rdly, rwid and cwid are static settings.
set_false_path -from [get_ports {nhold[*] rdly[*] rwid[*] cwid[*]}]

# trim is a static setting, changed between conversions and loaded only in a
# reset.
set_false_path -from [get_ports {trim[*]}]
