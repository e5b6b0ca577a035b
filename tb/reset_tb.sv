// ----------------------------------------------------------------------------
// reset_tb.sv  --  column logic outputs known after clear
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  logic        clr  = 1'b1;
  logic        en   = 1'b0;
  logic        cmp  = 1'b0;
  logic        phi1 = 1'b0;
  logic        phi2 = 1'b0;
  wire  [14:0] outputs;
  logic [14:0] unknown = '0;

  column_logic dut (
    .CLR(clr), .EN(en), .CMP(cmp), .PHI1(phi1), .PHI2(phi2),
    .DEC(outputs[12]), .DACP(outputs[13]), .DACN(outputs[14]),
    .D0(outputs[0]), .D1(outputs[1]), .D2(outputs[2]),   .D3(outputs[3]),
    .D4(outputs[4]), .D5(outputs[5]), .D6(outputs[6]),   .D7(outputs[7]),
    .D8(outputs[8]), .D9(outputs[9]), .D10(outputs[10]), .D11(outputs[11])
  );

  // Any x or z bit, once seen, counts
  task automatic sample();
    for (int i = 0; i < 15; i++)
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

  // Clear alone first, with the phases idle, then with them running
  initial begin
    #20 sample();
    phases(2);
    clr = 1'b0;
    phases(3);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
