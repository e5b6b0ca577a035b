# ----------------------------------------------------------------------------
# column_logic.sdc  --  modulator phases and ripple stage clocks
# ----------------------------------------------------------------------------

# Modulator clock, 50 ns (20 MHz)
# phi1 and phi2 with a 1 ns non-overlap gap, the phase generator's least
set period 50.0
create_clock -name phi1 -period $period -waveform {0.0 24.0} [get_ports PHI1]
create_clock -name phi2 -period $period -waveform {25.0 49.0} [get_ports PHI2]

# Stage 0 clock: phi2 through the count gate and stage 0's clock gate
# (a combinational copy of phi2, master of the divided stage clocks)
create_generated_clock -name stage_0 -combinational \
  -source [get_ports PHI2] -master_clock phi2 \
  [get_pins {counter.stage\[0\].clock_gate/Y}]

# Stage clocks 1 to 11: each gate passes the inverted Q of the stage
# before, which toggles on every rise of that stage's clock
for {set i 1} {$i < 12} {incr i} {
  set j [expr {$i - 1}]
  create_generated_clock -name stage_$i -divide_by 2 \
    -source [get_pins "counter.stage\\\[$j\\\].clock_gate/Y"] -master_clock stage_$j \
    [get_pins "counter.stage\\\[$i\\\].clock_gate/Y"]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision: strobed at the start of phi1, decided within 5 ns
set_input_delay -clock phi1 -max 5.0 [get_ports CMP]
set_input_delay -clock phi1 -min 0.0 [get_ports CMP]

# Sequencer levels: change with CLK, at the start of phi1
set_input_delay -clock phi1 -max 5.0 [get_ports {EN CLR}]
set_input_delay -clock phi1 -min 0.0 [get_ports {EN CLR}]

# DAC select and decision: valid 2 ns before phi2, the switch drivers' budget
set_output_delay -clock phi2 -max 2.0 [get_ports {DEC DACP DACN}]
set_output_delay -clock phi2 -min 0.0 [get_ports {DEC DACP DACN}]

# DACP and DACN are the phases themselves, gated by the decision; their
# edges are the phase generator's (phases bench), so only the decision's
# path to them is timed, not the phases' own
set_false_path -from [get_ports {PHI1 PHI2}] -to [get_ports {DACP DACN}]

# Count: settled within one modulator cycle of its stage clock
set_output_delay -clock phi2 -max 2.0 [get_ports {D*}]
set_output_delay -clock phi2 -min 0.0 [get_ports {D*}]

# Derates, 5% early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
