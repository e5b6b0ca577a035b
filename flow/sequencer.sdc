# ----------------------------------------------------------------------------
# sequencer.sdc  --  modulator clock, array levels, asynchronous reset
# ----------------------------------------------------------------------------

# Modulator clock, 50 ns (20 MHz stretch), 50% duty
set period 50.0
create_clock -name clk -period $period -waveform {0.0 25.0} [get_ports CLK]

# Drivers and loads
# each output drives the line driver of its array-wide wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# START and LONG: from the chip's control, launched by the CLK rise;
# within 10 ns of it, over the control block's wiring, and never before it
set_input_delay -clock clk -max 10.0 [get_ports {START LONG}]
set_input_delay -clock clk -min 0.0 [get_ports {START LONG}]

# Array levels: flops on the CLK rise, which starts phi1 2d later (d at
# least 1 ns). The column logic takes EN and CLR up to 5 ns into phi1, so
# the sequencer's share is 3 ns from the CLK rise at its pin, and the
# array's wiring keeps at least 4 ns
set outputs [get_ports {CLR RST UP EN FLIP TX DONE}]
set_output_delay -clock clk -max [expr {$period - 3.0}] $outputs
# never before the CLK rise: phi2e closes on that edge, the last phi2
# charge held before a level moves
set_output_delay -clock clk -min 0.0 $outputs

# RESET_B: asynchronous, asserted and released with START low. In Idle
# each flop's next value is its reset value (the cycle count aside, which
# Clear zeroes), so a release near a CLK rise upsets no state; its bound
# is 10 ns to every reset pin, without a hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RESET_B]
set_false_path -hold -from [get_ports RESET_B]

# Derates, 5% early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
