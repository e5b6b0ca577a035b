// ----------------------------------------------------------------------------
// cell_models.sv  --  timed models of the kit cells in the logic
// ----------------------------------------------------------------------------

// The kit's functional models give combinational cells no delay, so the
// enable inverter and the enable delay cell of column_logic switch together
// and the inversion at each enable fall is lost. These models carry delays
// near the fast corner, where the margin between the two is smallest.

`timescale 1ns / 1ps

module sky130_fd_sc_hd__inv_1 (input A, output Y);
  assign #0.03 Y = ~A;
endmodule

module sky130_fd_sc_hd__nand3_1 (input A, B, C, output Y);
  assign #0.05 Y = ~(A & B & C);
endmodule

module sky130_fd_sc_hd__and2_1 (input A, B, output X);
  assign #0.08 X = A & B;
endmodule

module sky130_fd_sc_hd__and2_2 (input A, B, output X);
  assign #0.08 X = A & B;
endmodule

module sky130_fd_sc_hd__nor2_2 (input A, B, output Y);
  assign #0.05 Y = ~(A | B);
endmodule

module sky130_fd_sc_hd__a21o_1 (input A1, A2, B1, output X);
  assign #0.1 X = (A1 & A2) | B1;
endmodule

module sky130_fd_sc_hd__o21ai_0 (input A1, A2, B1, output Y);
  assign #0.05 Y = ~((A1 | A2) & B1);
endmodule

module sky130_fd_sc_hd__clkdlybuf4s50_1 (input A, output X);
  assign #0.33 X = A;
endmodule

// Transparent latch, reset low
module sky130_fd_sc_hd__dlrtp_1 (input D, GATE, RESET_B, output Q);
  logic state;
  always_latch
    if (!RESET_B)  state = 1'b0;
    else if (GATE) state = D;
  assign #0.2 Q = state;
endmodule

// Rising-edge flip-flop, reset low
module sky130_fd_sc_hd__dfrtp_1 (input CLK, D, RESET_B, output Q);
  logic state;
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) state <= 1'b0;
    else          state <= D;
  assign #0.25 Q = state;
endmodule
