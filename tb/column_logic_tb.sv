// ----------------------------------------------------------------------------
// column_logic_tb.sv  --  random conversions through phases and column logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module column_logic_tb;

  localparam int Bits        = 12;
  localparam int Conversions = 400;
  localparam int GapCycles   = 4;

  logic            clk = 1'b0;
  logic            clr = 1'b0;
  logic            en  = 1'b0;
  logic            cmp = 1'b0;
  logic            phi1, phi1e, phi2, phi2e, strobe;
  logic            dec, dacp, dacn;
  logic [Bits-1:0] count;

  real             period = 100.0;
  int              checks;
  int              failures;
  int unsigned     seed = 32'd20240601;

  phase_gen phases (
    .CLK(clk), .PHI1(phi1), .PHI1E(phi1e), .PHI2(phi2), .PHI2E(phi2e), .STROBE(strobe)
  );

  column_logic dut (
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

  // --------------------------------------------------------------------------
  // Checks on every edge
  // --------------------------------------------------------------------------

  task automatic check(input logic good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Phases and DAC select never overlap
  always @(posedge phi1) check(!phi2, "phi1 rises while phi2 is high");
  always @(posedge phi2) check(!phi1, "phi2 rises while phi1 is high");
  always @(posedge dacp) check(!dacn, "DACP rises while DACN is high");
  always @(posedge dacn) check(!dacp, "DACN rises while DACP is high");

  // Early phases end first
  always @(negedge phi1) check(!phi1e, "phi1 falls before phi1e");
  always @(negedge phi2) check(!phi2e, "phi2 falls before phi2e");

  // --------------------------------------------------------------------------
  // Comparator and sequencer
  // --------------------------------------------------------------------------

  logic decision;

  // The comparator answers within 5 ns of the strobe
  always @(posedge strobe) begin
    #(0.5 + 4.5 * ($urandom(seed) % 1000) / 1000.0);
    cmp = decision;
  end

  // DEC in phi2 is the decision of its cycle
  always @(posedge phi2) begin
    #1;
    if (!clr) begin
      check(dec === decision, "DEC differs from the decision of the cycle");
      check(dacp === decision && dacn === !decision, "DAC select differs from DEC");
    end
  end

  // One modulator cycle: enable and clear change 1 to 3 ns after the clock rises
  task automatic cycle(input logic enable, input logic clear, input logic next_decision);
    @(posedge clk);
    decision = next_decision;
    #(1.0 + 2.0 * ($urandom(seed) % 1000) / 1000.0);
    en  = enable;
    clr = clear;
  endtask

  function automatic logic draw(input int density);
    return ($urandom(seed) % 1000) < density;
  endfunction

  // One conversion, checked against the decisions drawn
  task automatic convert(input int cycles, input int reset_density, input int signal_density);
    int reset_count;
    int signal_count;
    logic [Bits-1:0] expected;

    reset_count  = 0;
    signal_count = 0;

    // Clear
    cycle(1'b0, 1'b1, draw(500));

    // Reset phase
    for (int k = 0; k < cycles; k++) begin
      cycle(1'b1, 1'b0, draw(reset_density));
      reset_count += decision;
    end

    // Gap, one's complement of the reset count
    for (int k = 0; k < GapCycles; k++) begin
      cycle(1'b0, 1'b0, draw(500));
      if (k == 1) begin
        expected = ~reset_count[Bits-1:0];
        check(count === expected,
              $sformatf("gap count %0d, expected %0d (N %0d)", count, expected, cycles));
      end
    end

    // Signal phase
    for (int k = 0; k < cycles; k++) begin
      cycle(1'b1, 1'b0, draw(signal_density));
      signal_count += decision;
    end

    // Done
    cycle(1'b0, 1'b0, draw(500));
    cycle(1'b0, 1'b0, draw(500));
    expected = reset_count[Bits-1:0] - signal_count[Bits-1:0];
    check(count === expected,
          $sformatf("count %0d, expected %0d - %0d (N %0d)",
                    $signed(count), reset_count, signal_count, cycles));
  endtask

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------

  initial begin
    decision = 1'b0;
    clr = 1'b1;
    repeat (2) @(posedge clk);

    // Full scale both ways at N = 1024
    convert(1024, 1000, 0);
    convert(1024, 0, 1000);
    convert(1024, 500, 500);

    // Random lengths, densities and clock (10 or 20 MHz)
    for (int n = 0; n < Conversions; n++) begin
      period = ($urandom(seed) % 2) ? 100.0 : 50.0;
      convert(n % 4 == 0 ? 64 : 1 + $urandom(seed) % 96,
              $urandom(seed) % 1001, $urandom(seed) % 1001);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "column_logic_tb: %0d failures", failures);
    $finish;
  end

endmodule
