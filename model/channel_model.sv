// ----------------------------------------------------------------------------
// channel_model.sv  --  real-number model of the column's analog part
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module channel_model #(
  // References
  parameter real vrefp        = 1.10,
  parameter real vrefn        = 0.20,
  parameter real vcm          = 0.70,

  // Capacitor ratios
  parameter real a_ratio      = 0.25,      // Cs/Cf
  parameter real cr_cs        = 1.0,       // Cr/Cs

  // OTA
  parameter real gain_db      = 80.0,      // DC gain at OUT = VCM
  parameter real gain_low_db  = gain_db,   // at swing_low
  parameter real gain_high_db = gain_db,   // at swing_high
  parameter real swing_low    = 0.46,
  parameter real swing_high   = 0.94,
  parameter real offset_v     = 0.0,       // OTA offset, OUT - VCM at V = 0
  parameter real cycle_offset = 0.0,       // step of V a cycle at x = b = 0
  parameter real tau_up_ns    = 5.0,       // settling tail, OUT rising
  parameter real tau_down_ns  = 5.0,       // settling tail, OUT falling
  parameter real slew_up      = 1.0e3,     // V/us, OUT rising
  parameter real slew_down    = 1.0e3,     // V/us, OUT falling
  parameter real out_low      = 0.10,      // output clip
  parameter real out_high     = 1.70,

  // Flip and comparator
  parameter real flip_v       = 0.0,       // residue error per plate swap
  parameter real cmp_offset   = 0.0
) (
  input  logic PHI1,
  input  logic PHI2,
  input  logic RST,
  input  logic EN,
  input  logic FLIP,
  input  logic DACP,
  input  logic DACN,
  input  real  VCOL,
  output logic CMP
);

  // ==========================================================================
  // State
  // ==========================================================================

  // Defaults are the design's ratios and references and an OTA near ideal;
  // the model bench sets every OTA and capacitor figure from its block runs.

  localparam real Vr = vrefp - vrefn;

  // In phi2 the top plates hang Cs + Cr on the virtual ground, so the
  // finite gain leaks the state by a (1 + Cr/Cs)/A a cycle.
  localparam real Load = a_ratio * (1.0 + cr_cs);

  real     v      = 0.0;   // OUT - VG, Cf's charge over Cf
  real     x      = 0.0;   // Cs sample, COL - VREFN
  real     rest;           // OUT at V = 0
  real     vg;
  real     out;
  logic    b;              // DAC decision in phi2
  logic    dac_valid;
  realtime phi2_start;
  int      errors = 0;

  assign rest = vcm + offset_v;
  assign vg   = rest - v / gain(rest + v);
  assign out  = vg + v;

  // ==========================================================================
  // OTA gain over the output: linear in dB through the swing's ends and
  // VCM, carried on beyond them, 20 dB at the least
  // ==========================================================================

  function automatic real gain(input real level);
    real db;
    if (level < vcm)
      db = gain_db + (gain_low_db - gain_db) * (vcm - level) / (vcm - swing_low);
    else
      db = gain_db + (gain_high_db - gain_db) * (level - vcm) / (swing_high - vcm);
    if (db < 20.0) db = 20.0;
    return 10.0 ** (db / 20.0);
  endfunction

  // ==========================================================================
  // OTA settling: slew, then an exponential tail
  // ==========================================================================

  function automatic real settle(input real from, input real target, input real t_ns);
    real step, tau, slew, linear, t_slew;
    step = target - from;
    tau  = (step >= 0.0) ? tau_up_ns : tau_down_ns;
    slew = ((step >= 0.0) ? slew_up : slew_down) * 1.0e-3;    // V/ns

    // Linear once the error is within slew x tau
    linear = slew * tau;
    if ($abs(step) <= linear)
      return target - step * $exp(-t_ns / tau);

    t_slew = ($abs(step) - linear) / slew;
    if (t_slew >= t_ns)
      return from + ((step >= 0.0) ? 1.0 : -1.0) * slew * t_ns;
    return target - ((step >= 0.0) ? 1.0 : -1.0) * linear * $exp(-(t_ns - t_slew) / tau);
  endfunction

  function automatic real clip(input real level);
    if (level < out_low)  return out_low;
    if (level > out_high) return out_high;
    return level;
  endfunction

  // ==========================================================================
  // Phi1: strobe, then sample
  // ==========================================================================

  always @(posedge PHI1)
    CMP = (out > vcm + cmp_offset);

  always @(negedge PHI1)
    x = VCOL - vrefn;

  // ==========================================================================
  // Phi2: charge transfer
  // ==========================================================================

  always @(posedge PHI2) phi2_start = $realtime;

  // DAC select as seen while phi2 is high
  always @(PHI2 or DACP or DACN)
    if (PHI2) begin
      b         = DACP;
      dac_valid = (DACP ^ DACN) === 1'b1;
    end

  always @(negedge PHI2)
    if (EN && !RST) begin : transfer
      real target, settled;

      if (!dac_valid) begin
        errors++;
        $error("channel_model: DAC select DACP %b DACN %b in phi2", DACP, DACN);
      end

      // V' (1 + Load/A) = V + a (x - Cr/Cs b Vr) + c
      target  = v + a_ratio * (x - cr_cs * b * Vr) + cycle_offset;
      target  = target / (1.0 + Load / gain(rest + target));
      settled = settle(v, target, $realtime - phi2_start);
      v       = clip(rest + settled) - rest;
    end

  // ==========================================================================
  // Reset and flip
  // ==========================================================================

  always @(RST)
    if (RST) v = 0.0;

  always @(posedge FLIP or negedge FLIP)
    if (!RST) v = -v + flip_v;

endmodule
