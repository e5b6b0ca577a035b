// ----------------------------------------------------------------------------
// sequence_log_tb.sv  --  sequencer levels, cycle by cycle, for the decks
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Runs the sequencer RTL back to back and logs its outputs after each
// rising CLK edge; ourcolsd.sequence writes the decks' PWL sources from
// this log and checks the channel's pins against it after a run.

module sequence_log_tb;

  parameter int N           = 64;
  parameter int Conversions = 5;

  localparam int  GapCycles = 4;
  localparam int  Length    = 2 * N + GapCycles + 3;
  localparam real Period    = 100.0;

  logic clk     = 1'b0;
  logic reset_b = 1'b1;
  logic clr, rst, up, en, flip, tx, done;
  int   log_file;
  string log_name;

  sequencer #(.ShortCycles(N)) dut (
    .CLK(clk), .RESET_B(reset_b), .START(1'b1), .LONG(1'b0),
    .CLR(clr), .RST(rst), .UP(up), .EN(en), .FLIP(flip), .TX(tx), .DONE(done)
  );

  // One line a cycle; cycle -1 holds the levels before the first edge
  task automatic log_cycle(int number);
    if ($isunknown(clr) || $isunknown(rst) || $isunknown(up) || $isunknown(en) ||
        $isunknown(flip) || $isunknown(tx) || $isunknown(done)) begin
      $display("sequence_log: unknown output in cycle %0d", number);
      $fatal(1);
    end
    $fdisplay(log_file, "%0d %b %b %b %b %b %b %b", number, clr, rst, up, en, flip, tx, done);
  endtask

  initial begin
    if (!$value$plusargs("log=%s", log_name)) begin
      $display("sequence_log: no +log=FILE");
      $fatal(1);
    end
    log_file = $fopen(log_name, "w");
    if (log_file == 0) begin
      $display("sequence_log: cannot write %s", log_name);
      $fatal(1);
    end
    $fdisplay(log_file, "# sequencer RTL run: n %0d conversions %0d length %0d", N, Conversions, Length);
    $fdisplay(log_file, "# cycle clr rst up en flip tx done, after the cycle's rising CLK edge");

    // an asynchronous reset needs an edge: low at 1 ns, released before
    // the first CLK edge
    #1 reset_b = 1'b0;
    #(Period / 4) reset_b = 1'b1;
    #(Period / 4 - 1);
    log_cycle(-1);
    for (int number = 0; number < Conversions * Length; number++) begin
      #(Period / 2) clk = 1'b1;
      #1;
      log_cycle(number);
      #(Period / 2 - 1) clk = 1'b0;
    end
    $fclose(log_file);
    $finish;
  end

endmodule
