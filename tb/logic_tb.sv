// ----------------------------------------------------------------------------
// logic_tb.sv  --  sequencer and column logic around the channel model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam int  Bits      = 12;
  localparam int  GapCycles = 4;
  localparam real Period    = 100.0;
  localparam real Wiring    = 2.0;

  // References and gain of the ideal count
  localparam real Vrefp = 1.10;
  localparam real Vrefn = 0.20;
  localparam real Vr    = Vrefp - Vrefn;
  localparam real Gain  = 0.25;

  // A decision on |V| below this may fall either way in the model's
  // arithmetic (its OUT carries VCM, so V is rounded to about 1e-16 V a
  // cycle), and then one count moves between the phases with the residue
  localparam real Tie = 1.0e-9;

  logic            clk             = 1'b0;
  logic            reset_b         = 1'b1;
  logic            armed           = 1'b0;
  logic            start           = 1'b0;
  logic            long_conversion = 1'b0;
  real             col             = 1.05;

  logic            clr, rst, up, en, flip, tx, done;
  logic            clr_col, rst_col, en_col, flip_col;
  logic            phi1, phi1e, phi2, phi2e, strobe;
  logic            cmp, dec, dacp, dacn;
  logic [Bits-1:0] count;

  int              checks;
  int              failures;
  int              sequence_checks;
  int              applied_reset;
  int              applied_signal;
  int              phase;           // 0 outside the phases, 1 reset, 2 signal

  // ==========================================================================
  // Sequencer, phases, column logic and the model
  // ==========================================================================

  sequencer control (
    .CLK(clk), .RESET_B(reset_b), .START(start), .LONG(long_conversion),
    .CLR(clr), .RST(rst), .UP(up), .EN(en), .FLIP(flip), .TX(tx), .DONE(done)
  );

  // Array wiring from the sequencer to the column
  assign #(Wiring) clr_col  = clr;
  assign #(Wiring) rst_col  = rst;
  assign #(Wiring) en_col   = en;
  assign #(Wiring) flip_col = flip;

  phase_gen phases (
    .CLK(clk), .PHI1(phi1), .PHI1E(phi1e), .PHI2(phi2), .PHI2E(phi2e), .STROBE(strobe)
  );

  // Ideal parts: no leakage, complete settling, no clip, no offsets
  channel_model #(
    .vrefp(Vrefp), .vrefn(Vrefn), .a_ratio(Gain), .cr_cs(1.0),
    .gain_db(400.0), .offset_v(0.0),
    .tau_up_ns(1.0e-3), .tau_down_ns(1.0e-3), .slew_up(1.0e9), .slew_down(1.0e9),
    .out_low(-1.0e6), .out_high(1.0e6),
    .flip_v(0.0), .cmp_offset(0.0)
  ) analog (
    .PHI1(phi1), .PHI2(phi2), .RST(rst_col), .EN(en_col), .FLIP(flip_col),
    .DACP(dacp), .DACN(dacn), .VCOL(col), .CMP(cmp)
  );

  column_logic column (
    .CLR(clr_col), .EN(en_col), .CMP(cmp), .PHI1(phi1), .PHI2(phi2),
    .DEC(dec), .DACP(dacp), .DACN(dacn),
    .D0(count[0]), .D1(count[1]), .D2(count[2]),  .D3(count[3]),
    .D4(count[4]), .D5(count[5]), .D6(count[6]),  .D7(count[7]),
    .D8(count[8]), .D9(count[9]), .D10(count[10]), .D11(count[11])
  );

  always begin
    #(Period / 2) clk = 1'b1;
    #(Period / 2) clk = 1'b0;
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic check(input logic good, input string what);
    if (good !== 1'b1) begin
      failures++;
      if (failures <= 30) $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Decisions applied in enabled phi2, by phase
  always @(posedge phi2) if (armed) begin
    #1;
    check((dacp ^ dacn) === 1'b1, $sformatf("DAC select DACP %b DACN %b in phi2", dacp, dacn));
    if (en_col === 1'b1 && phase == 1) applied_reset  += dec;
    if (en_col === 1'b1 && phase == 2) applied_signal += dec;
    check((^{cmp, dec}) !== 1'bx, $sformatf("CMP %b or DEC %b unknown in phi2", cmp, dec));
  end

  // Ideal count: the recursion of an ideal loop on the unloaded levels, and
  // the least |V| met at a decision after the first
  task automatic ideal(input real reset_level, input real signal_level, input int cycles,
                       output int result, output real margin);
    real v;
    int  reset_count, signal_count;
    logic b;

    v            = 0.0;
    reset_count  = 0;
    signal_count = 0;
    margin       = 1.0e9;

    for (int k = 0; k < cycles; k++) begin
      b = v > 0.0;
      if (k > 0 && $abs(v) < margin) margin = $abs(v);
      v += Gain * ((reset_level - Vrefn) - b * Vr);
      reset_count += b;
    end

    v = -v;
    for (int k = 0; k < cycles; k++) begin
      b = v > 0.0;
      if ($abs(v) < margin) margin = $abs(v);
      v += Gain * ((signal_level - Vrefn) - b * Vr);
      signal_count += b;
    end

    result = reset_count - signal_count;
  endtask

  // Sequencer levels for cycle k of a conversion of N cycles a phase
  function automatic logic [6:0] expected(input int k, input int cycles);
    logic e_clr, e_rst, e_up, e_en, e_flip, e_tx, e_done;
    e_clr  = k == 0;
    e_rst  = k <= 1;
    e_up   = k <= cycles + 1;
    e_en   = (k >= 2 && k <= cycles + 1) || (k >= cycles + 6 && k <= 2 * cycles + 5);
    e_flip = k >= cycles + 2;
    e_tx   = k == cycles + 3 || k == cycles + 4;
    e_done = k >= 2 * cycles + 6;
    return {e_clr, e_rst, e_up, e_en, e_flip, e_tx, e_done};
  endfunction

  // One cycle: levels read a quarter period after the rising edge, well
  // after the wiring delay, then START and LONG set for the next edge
  task automatic cycle(input logic [6:0] want, input string where);
    logic [6:0] seen;
    @(posedge clk);
    #(Period / 4);
    seen = {clr, rst, up, en, flip, tx, done};
    sequence_checks++;
    check(seen === want, $sformatf("%s: CLR RST UP EN FLIP TX DONE %b, expected %b",
                                   where, seen, want));
  endtask

  // ==========================================================================
  // One conversion
  // ==========================================================================

  // idle: cycles left in DONE (or after reset) before START
  task automatic convert(input int cycles, input real reset_level, input real signal_level,
                         input int idle);
    int                     want, allowed;
    real                    margin;
    logic signed [Bits-1:0] result;
    string                  name;

    name = $sformatf("N %0d, %.4f to %.4f V", cycles, reset_level, signal_level);

    // Wait in DONE, or after reset before the first conversion, START low
    start = 1'b0;
    for (int k = 0; k < idle; k++)
      cycle(checks > 0 ? 7'b0000101 : 7'b1110000, {name, ", idle"});

    start  = 1'b1;
    long_conversion = cycles == 1024;

    for (int k = 0; k <= 2 * cycles + 6; k++) begin
      cycle(expected(k, cycles), $sformatf("%s, cycle %0d", name, k));
      start  = 1'b0;
      long_conversion = 1'bx;

      // Pixel reset level from the clear, signal level once TX is high
      if (k == 0) begin
        col            = reset_level;
        applied_reset  = 0;
        applied_signal = 0;
      end
      if (k == cycles + 3) col = signal_level;

      // Phase of this cycle's phi2
      phase = (k >= 2 && k <= cycles + 1)          ? 1 :
              (k >= cycles + 6 && k <= 2 * cycles + 5) ? 2 : 0;
    end

    // Count in the DONE cycle
    ideal(reset_level, signal_level, cycles, want, margin);
    allowed = margin < Tie ? 1 : 0;
    result  = count;
    checks++;
    check((^count) !== 1'bx, {name, ": count unknown"});
    check(result == applied_reset - applied_signal,
          $sformatf("%s: count %0d, decisions applied %0d - %0d",
                    name, result, applied_reset, applied_signal));
    check(result >= want - allowed && result <= want + allowed,
          $sformatf("%s: count %0d, ideal %0d", name, result, want));
    $display("%-36s count %5d  ideal %5d  %-9s least |V| %.3e V",
             name, result, want, allowed ? "tie, +-1" : "exact", margin);
  endtask

  // ==========================================================================
  // Conversions
  // ==========================================================================

  // Known answers of the ideal count, from the same recursion in Python:
  // a sign, a gain or a flip lost moves each of these
  task automatic known(input int cycles, input real reset_level, input real signal_level,
                       input int answer);
    int  result;
    real margin;
    ideal(reset_level, signal_level, cycles, result, margin);
    check(result == answer, $sformatf("ideal count %0d for N %0d, %.4f to %.4f V, known %0d",
                                      result, cycles, reset_level, signal_level, answer));
  endtask

  initial begin

    // Ideal count against known answers
    known(64,   1.0437, 0.2538,   56);
    known(64,   0.6173, 0.9262,  -22);
    known(64,   1.1374, 0.6029,   38);
    known(64,   0.1527, 1.1458,  -64);
    known(1024, 1.1374, 0.1391, 1023);

    // Sequencer held in reset, then released; the column is cleared by then
    #1 reset_b = 1'b0;
    repeat (2) @(posedge clk);
    #(Period / 4);
    sequence_checks++;
    check({clr, rst, up, en, flip, tx, done} === 7'b1110000, "levels in reset");
    reset_b = 1'b1;
    armed   = 1'b1;

    // Short conversions back to back: the window, its ends, levels beyond it
    // (below VREFN, above VREFP) and negative differences
    convert(64, 1.0437, 1.0437, 2);
    convert(64, 1.0437, 0.8516, 0);
    convert(64, 1.0437, 0.6523, 0);
    convert(64, 1.0437, 0.4471, 0);
    convert(64, 1.0437, 0.2538, 0);
    convert(64, 1.0500, 0.2500, 0);
    convert(64, 0.2500, 1.0500, 0);
    convert(64, 0.7189, 0.7189, 0);
    convert(64, 0.6173, 0.9262, 0);
    convert(64, 1.1000, 0.2000, 0);
    convert(64, 1.1374, 0.6029, 0);
    convert(64, 0.7312, 0.1391, 0);
    convert(64, 1.1613, 0.1229, 0);
    convert(64, 0.1527, 1.1458, 0);

    // Long conversions, after a wait in DONE and then back to back
    convert(1024, 1.0437, 0.2538, 3);
    convert(1024, 1.0437, 0.6523, 0);
    convert(1024, 1.1374, 0.1391, 0);

    // Short again straight after a long one, and after a wait
    convert(64, 0.8861, 0.5017, 0);
    convert(64, 1.0437, 0.9996, 5);

    $display("sequence_checks = %0d", sequence_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);

    // With +figures the failures are left to whoever reads the figures, and
    // only a run that cannot finish exits non-zero
    if (failures != 0 && !$test$plusargs("figures")) $fatal(1, "logic_tb: %0d failures", failures);
    $finish;
  end

  // A sequencer that never reaches DONE ends the run
  initial begin
    #(12000 * Period);
    $fatal(1, "logic_tb: conversions did not finish in 12000 cycles");
  end

endmodule
