// ----------------------------------------------------------------------------
// reset_tb.sv  --  column logic and sequencer outputs known after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  logic        clr             = 1'b1;
  logic        en              = 1'b0;
  logic        cmp             = 1'b0;
  logic        phi1            = 1'b0;
  logic        phi2            = 1'b0;
  logic        clk             = 1'b1;
  logic        reset_b;
  logic        start           = 1'b0;
  logic        long_conversion = 1'b0;
  wire  [21:0] outputs;
  logic [21:0] unknown = '0;

  column_logic dut (
    .CLR(clr), .EN(en), .CMP(cmp), .PHI1(phi1), .PHI2(phi2),
    .DEC(outputs[12]), .DACP(outputs[13]), .DACN(outputs[14]),
    .D0(outputs[0]), .D1(outputs[1]), .D2(outputs[2]),   .D3(outputs[3]),
    .D4(outputs[4]), .D5(outputs[5]), .D6(outputs[6]),   .D7(outputs[7]),
    .D8(outputs[8]), .D9(outputs[9]), .D10(outputs[10]), .D11(outputs[11])
  );

  sequencer control (
    .CLK(clk), .RESET_B(reset_b), .START(start), .LONG(long_conversion),
    .CLR(outputs[15]), .RST(outputs[16]), .UP(outputs[17]), .EN(outputs[18]),
    .FLIP(outputs[19]), .TX(outputs[20]), .DONE(outputs[21])
  );

  // Sequencer clock, rising 10 ns ahead of phi1 as CLK does
  always begin
    #50 clk = 1'b0;
    #50 clk = 1'b1;
  end

  // Any x or z bit, once seen, counts
  task automatic sample();
    for (int i = 0; i < 22; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // Phases keep running through the clear, as in the array
  task automatic phases(input int cycles);
    repeat (cycles) begin
      #10 phi1 = 1'b1;
      #5  cmp  = $urandom % 2;
      #30 phi1 = 1'b0;
      #5  phi2 = 1'b1;
      #45 phi2 = 1'b0;
      #5  sample();
    end
  endtask

  // Clear and sequencer reset alone first, with the phases idle, then with
  // them running; then the sequencer starts a conversion
  initial begin
    #1  reset_b = 1'b0;
    #19 sample();
    phases(2);
    clr     = 1'b0;
    reset_b = 1'b1;
    start   = 1'b1;
    phases(3);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
