# quench_timer: 200 MHz, 5 % on-chip derate.
current_design quench_timer

set clk_period 5.0
set io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# gate, holdoff and reset are synchronous settings; rst_n is an
# asynchronous assert, synchronous release (recovery/removal timed).
set sync_in [get_ports {gate holdoff[*] reset[*] rst_n}]
set_input_delay [expr $clk_period * $io_pct] -clock clk $sync_in
set_input_transition 0.2 [all_inputs]

# det (DOUT of the analog latch) is asynchronous: it enters through the
# two-flop synchroniser, so no timing path from it is meaningful.
set_input_delay 0 -clock clk [get_ports det]
set_false_path -from [get_ports det]

# rel, rch and force drive the latch through 1 kOhm-class wiring.
set_output_delay [expr $clk_period * $io_pct] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
