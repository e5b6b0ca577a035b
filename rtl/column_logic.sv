// ----------------------------------------------------------------------------
// column_logic.sv  --  decision register, DAC select, column counter
// ----------------------------------------------------------------------------

// ============================================================================
// Front: clear, decision register, DAC select, count gate
// ============================================================================

module column_front (
  input  logic CLR,
  input  logic EN,
  input  logic CMP,
  input  logic PHI1,
  input  logic PHI2,
  output logic DEC,
  output logic DACP,
  output logic DACN,
  output logic CLEAR_B,
  output logic COUNT_B
);

  logic decision_bar;

  // Clear
  sky130_fd_sc_hd__inv_1 clear_inverter (.A(CLR), .Y(CLEAR_B));

  // Decision register, transparent in phi1
  sky130_fd_sc_hd__dlrtp_1 decision_latch (
    .D(CMP), .GATE(PHI1), .RESET_B(CLEAR_B), .Q(DEC)
  );

  // DAC select
  sky130_fd_sc_hd__inv_1  decision_inverter (.A(DEC), .Y(decision_bar));
  sky130_fd_sc_hd__and2_1 dac_positive      (.A(PHI2), .B(DEC), .X(DACP));
  sky130_fd_sc_hd__a21o_1 dac_negative      (.A1(PHI2), .A2(decision_bar), .B1(PHI1), .X(DACN));

  // Count pulse, active low
  sky130_fd_sc_hd__nand3_1 count_gate (.A(PHI2), .B(EN), .C(DEC), .Y(COUNT_B));

endmodule

// ============================================================================
// Counter: ripple toggle stages, inverted at each EN fall
// ============================================================================

module column_counter (
  input  logic        CLEAR_B,
  input  logic        EN,
  input  logic        COUNT_B,
  output logic [11:0] Q
);

  localparam int Bits = 12;

  logic            enable_bar;
  logic            enable_delayed;
  logic [1:0]      enable_chain;
  logic [Bits-1:0] count_bar;
  logic [Bits-1:0] stage_input;
  logic [Bits-1:0] stage_clock;

  // Enable and its delayed copy
  // The delayed copy must fall well after enable_bar rises: every stage clock
  // is first pulled low, then all rise together, so each stage toggles once.
  // That low pulse must outlast the flops' minimum clock-low width at ss,
  // so three delay cells, about 1 ns at ff and 2.4 ns at ss.
  sky130_fd_sc_hd__inv_1           enable_inverter (.A(EN), .Y(enable_bar));
  sky130_fd_sc_hd__clkdlybuf4s50_1 enable_delay_1  (.A(EN), .X(enable_chain[0]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 enable_delay_2  (.A(enable_chain[0]), .X(enable_chain[1]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 enable_delay_3  (.A(enable_chain[1]), .X(enable_delayed));

  // Ripple counter of toggle stages
  assign stage_input = {Q[Bits-2:0], COUNT_B};

  for (genvar i = 0; i < Bits; i++) begin : stage
    sky130_fd_sc_hd__o21ai_0 clock_gate (
      .A1(stage_input[i]), .A2(enable_bar), .B1(enable_delayed), .Y(stage_clock[i])
    );
    sky130_fd_sc_hd__inv_1 feedback (.A(Q[i]), .Y(count_bar[i]));
    sky130_fd_sc_hd__dfrtp_1 flop (
      .CLK(stage_clock[i]), .D(count_bar[i]), .RESET_B(CLEAR_B), .Q(Q[i])
    );
  end

endmodule

// ============================================================================
// Column logic: front and counter
// ============================================================================

module column_logic (
  input  logic CLR,
  input  logic EN,
  input  logic CMP,
  input  logic PHI1,
  input  logic PHI2,
  output logic DEC,
  output logic DACP,
  output logic DACN,
  output logic D0,
  output logic D1,
  output logic D2,
  output logic D3,
  output logic D4,
  output logic D5,
  output logic D6,
  output logic D7,
  output logic D8,
  output logic D9,
  output logic D10,
  output logic D11
);

  logic        clear_bar;
  logic        count_pulse_bar;
  logic [11:0] count;

  column_front front (
    .CLR(CLR), .EN(EN), .CMP(CMP), .PHI1(PHI1), .PHI2(PHI2),
    .DEC(DEC), .DACP(DACP), .DACN(DACN), .CLEAR_B(clear_bar), .COUNT_B(count_pulse_bar)
  );

  column_counter counter (
    .CLEAR_B(clear_bar), .EN(EN), .COUNT_B(count_pulse_bar), .Q(count)
  );

  // Count outputs
  assign {D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0} = count;

endmodule
