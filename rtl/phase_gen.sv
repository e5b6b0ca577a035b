// ----------------------------------------------------------------------------
// phase_gen.sv  --  non-overlapping phases from the modulator clock
// ----------------------------------------------------------------------------

module phase_gen (
  input  logic CLK,
  output logic PHI1,
  output logic PHI1E,
  output logic PHI2,
  output logic PHI2E,
  output logic STROBE
);

  // clock[1] and clock[2] are CLK delayed by d and 2d
  logic [2:0] clock;

  assign clock[0] = CLK;

  // Delay stages, d about 1.5 ns at tt: one RC ramp into one inverter each
  for (genvar s = 0; s < 2; s++) begin : section
    phase_delay delay (.A(clock[s]), .X(clock[s+1]));
  end

  // Phases, each driving about 50 fF of switch gates
  sky130_fd_sc_hd__and2_2 phase_1       (.A(clock[1]), .B(clock[2]), .X(PHI1));
  sky130_fd_sc_hd__and2_2 phase_1_early (.A(clock[0]), .B(clock[2]), .X(PHI1E));
  sky130_fd_sc_hd__nor2_2 phase_2       (.A(clock[1]), .B(clock[2]), .Y(PHI2));
  sky130_fd_sc_hd__nor2_2 phase_2_early (.A(clock[0]), .B(clock[2]), .Y(PHI2E));

  // Comparator strobe, high while it evaluates
  sky130_fd_sc_hd__and2_2 strobe_gate   (.A(clock[0]), .B(clock[2]), .X(STROBE));

endmodule
