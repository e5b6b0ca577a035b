// ----------------------------------------------------------------------------
// phase_delay.sv  --  logic view of the RC delay stage
// ----------------------------------------------------------------------------

// The stage is a resistor and a capacitor between two inverters
// (spice/phase_delay.sp), so synthesis keeps it as a black box. Logic
// benches see its delay at the fast corner, where the gaps are least.

`timescale 1ns / 1ps

(* blackbox *)
module phase_delay (
  input  logic A,
  output logic X
);

  assign #1.3 X = A;

endmodule
