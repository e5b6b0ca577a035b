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
  logic [1:0] inverted_in;
  logic [1:0] inverted_mid;
  logic [1:0] slow_a;
  logic [1:0] slow_b;
  logic [1:0] slow_c;

  assign clock[0] = CLK;

  // Delay sections, d about 1.1 ns at ff and 2.5 to 2.8 ns at ss
  // The inverter pair sends each edge through the delay cells both rising and
  // falling, so the two gaps stay within 0.25 ns of each other. A plain chain
  // of delay cells falls faster than it rises and skews them.
  // dlygate4sd3_1 is avoided: its hvt PMOS fails the BSIM check at ss, -20 C.
  for (genvar s = 0; s < 2; s++) begin : section
    sky130_fd_sc_hd__clkinv_1         invert_in  (.A(clock[s]),        .Y(inverted_in[s]));
    sky130_fd_sc_hd__clkdlybuf4s50_1  delay_a    (.A(inverted_in[s]),  .X(slow_a[s]));
    sky130_fd_sc_hd__clkdlybuf4s50_1  delay_b    (.A(slow_a[s]),       .X(slow_b[s]));
    sky130_fd_sc_hd__clkinv_1         invert_mid (.A(slow_b[s]),       .Y(inverted_mid[s]));
    sky130_fd_sc_hd__clkdlybuf4s50_1  delay_c    (.A(inverted_mid[s]), .X(slow_c[s]));
    sky130_fd_sc_hd__clkdlybuf4s25_1  delay_d    (.A(slow_c[s]),       .X(clock[s+1]));
  end

  // Phases, each driving about 50 fF of switch gates
  sky130_fd_sc_hd__and2_2 phase_1       (.A(clock[1]), .B(clock[2]), .X(PHI1));
  sky130_fd_sc_hd__and2_2 phase_1_early (.A(clock[0]), .B(clock[2]), .X(PHI1E));
  sky130_fd_sc_hd__nor2_2 phase_2       (.A(clock[1]), .B(clock[2]), .Y(PHI2));
  sky130_fd_sc_hd__nor2_2 phase_2_early (.A(clock[0]), .B(clock[2]), .Y(PHI2E));

  // Comparator strobe, high while it evaluates
  sky130_fd_sc_hd__and2_2 strobe_gate   (.A(clock[0]), .B(clock[2]), .X(STROBE));

endmodule
