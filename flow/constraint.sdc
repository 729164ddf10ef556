# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the trim search logic
# ----------------------------------------------------------------------------

# ---- Clock ------------------------------------------------------------------
set clk_period 125000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- Derates ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Drivers and loads ------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---- Asynchronous inputs ----------------------------------------------------
# test_en clears the reset synchronizer and lead enters the first flip-flop of
# its own synchronizer, both at any time against clk. The input delay only
# anchors the ports to clk. The max delay replaces the clock's setup and
# recovery checks with a loose bound on the wire into the first stage, and
# hold and removal are not checked because the second stage absorbs a capture
# one period late.
set asynchronous [get_ports {test_en lead}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ---- Outputs ----------------------------------------------------------------
# code, done and az switch the trim mirror and the comparator's autozero, which
# settle over many microseconds, so a large share of the period is left outside.
set_output_delay -max 1000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
