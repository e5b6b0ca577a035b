// ----------------------------------------------------------------------------
// inl_tb.sv  --  model and column logic over a list of DC inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module inl_tb #(
  parameter int  cycles       = 1024,
  parameter real reset_level  = 1.05,
  parameter real period       = 100.0,

  // Model parameters, from the corner's block runs
  parameter real a_ratio      = 0.25,
  parameter real cr_cs        = 1.0,
  parameter real gain_db      = 80.0,
  parameter real gain_low_db  = gain_db,
  parameter real gain_high_db = gain_db,
  parameter real offset_v     = 0.0,
  parameter real cycle_offset = 0.0,
  parameter real tau_up_ns    = 5.0,
  parameter real tau_down_ns  = 5.0,
  parameter real slew_up      = 1.0e3,
  parameter real slew_down    = 1.0e3,
  parameter real out_low      = 0.10,
  parameter real out_high     = 1.70,
  parameter real flip_v       = 0.0,
  parameter real cmp_offset   = 0.0
);

  localparam int Bits      = 12;
  localparam int GapCycles = 4;

  logic            clk  = 1'b0;
  logic            clr  = 1'b1;
  logic            rst  = 1'b1;
  logic            en   = 1'b0;
  logic            flip = 1'b0;
  logic            phi1, phi1e, phi2, phi2e, strobe;
  logic            cmp, dec, dacp, dacn;
  logic [Bits-1:0] count;
  real             col  = reset_level;

  phase_gen phases (
    .CLK(clk), .PHI1(phi1), .PHI1E(phi1e), .PHI2(phi2), .PHI2E(phi2e), .STROBE(strobe)
  );

  channel_model #(
    .a_ratio(a_ratio), .cr_cs(cr_cs), .gain_db(gain_db),
    .gain_low_db(gain_low_db), .gain_high_db(gain_high_db), .offset_v(offset_v),
    .cycle_offset(cycle_offset),
    .tau_up_ns(tau_up_ns), .tau_down_ns(tau_down_ns),
    .slew_up(slew_up), .slew_down(slew_down),
    .out_low(out_low), .out_high(out_high),
    .flip_v(flip_v), .cmp_offset(cmp_offset)
  ) analog (
    .PHI1(phi1), .PHI2(phi2), .RST(rst), .EN(en), .FLIP(flip),
    .DACP(dacp), .DACN(dacn), .VCOL(col), .CMP(cmp)
  );

  column_logic logic_ (
    .CLR(clr), .EN(en), .CMP(cmp), .PHI1(phi1), .PHI2(phi2),
    .DEC(dec), .DACP(dacp), .DACN(dacn),
    .D0(count[0]), .D1(count[1]), .D2(count[2]),  .D3(count[3]),
    .D4(count[4]), .D5(count[5]), .D6(count[6]),  .D7(count[7]),
    .D8(count[8]), .D9(count[9]), .D10(count[10]), .D11(count[11])
  );

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // Sequencer levels change 2 ns after the clock rises
  task automatic cycle(input logic enable, input logic clear, input logic reset, input logic swap);
    @(posedge clk);
    #2.0;
    en   = enable;
    clr  = clear;
    rst  = reset;
    flip = swap;
  endtask

  // --------------------------------------------------------------------------
  // One conversion
  // --------------------------------------------------------------------------

  task automatic convert(input real difference, output logic signed [Bits-1:0] result);
    col = reset_level;
    cycle(1'b0, 1'b1, 1'b1, 1'b0);
    cycle(1'b0, 1'b0, 1'b1, 1'b0);

    // Reset phase
    repeat (cycles) cycle(1'b1, 1'b0, 1'b0, 1'b0);

    // Gap: flip in its first cycle, column to the signal level. The last
    // reset-phase sample ends in the cycle before, so the column moves only
    // once the gap has begun.
    cycle(1'b0, 1'b0, 1'b0, 1'b1);
    col = reset_level - difference;
    repeat (GapCycles - 1) cycle(1'b0, 1'b0, 1'b0, 1'b1);

    // Signal phase
    repeat (cycles) cycle(1'b1, 1'b0, 1'b0, 1'b1);

    // Done
    cycle(1'b0, 1'b0, 1'b0, 1'b1);
    cycle(1'b0, 1'b0, 1'b0, 1'b1);
    result = count;
  endtask

  // --------------------------------------------------------------------------
  // Inputs from +inputs=FILE, counts to +counts=FILE
  // --------------------------------------------------------------------------

  initial begin
    string                  inputs_name, counts_name;
    int                     inputs, counts, fields, done;
    real                    difference;
    logic signed [Bits-1:0] result;

    if (!$value$plusargs("inputs=%s", inputs_name) || !$value$plusargs("counts=%s", counts_name))
      $fatal(1, "inl_tb: +inputs=FILE and +counts=FILE are needed");
    inputs = $fopen(inputs_name, "r");
    counts = $fopen(counts_name, "w");
    if (inputs == 0 || counts == 0) $fatal(1, "inl_tb: cannot open %s or %s", inputs_name, counts_name);

    done = 0;
    while (!$feof(inputs)) begin
      fields = $fscanf(inputs, "%f\n", difference);
      if (fields != 1) $fatal(1, "inl_tb: unreadable input after %0d inputs", done);
      convert(difference, result);
      if ($isunknown(result)) $fatal(1, "inl_tb: unknown count at %g V", difference);
      $fdisplay(counts, "%.9f %0d %.9f", difference, result, analog.v);
      done++;
    end

    $fclose(counts);
    if (analog.errors != 0) $fatal(1, "inl_tb: %0d model errors", analog.errors);
    $display("conversions = %0d", done);
    $finish;
  end

endmodule
