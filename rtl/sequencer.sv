// ----------------------------------------------------------------------------
// sequencer.sv  --  conversion sequence for the column array
// ----------------------------------------------------------------------------

// Every output is a flop on the rising CLK edge. The phase generator opens
// phi2e with that same edge (phi2e = ~CLK & ~CLKd2), so the last phi2 charge
// is already held when an output moves, and phi2 itself falls d later. The
// outputs settle through the array's wiring in the non-overlap gap or early
// phi1, and the next phi2 rises only at the CLK fall plus 2d, about 45 ns
// later at 10 MHz. The first gap strobe (CLK plus 2d) may decide before or
// after the flip, so the gap holds three more strobes on the flipped residue.

module sequencer #(
  parameter int ShortCycles = 64   // N of the short conversion
) (
  input  logic CLK,
  input  logic RESET_B,
  input  logic START,
  input  logic LONG,
  output logic CLR,
  output logic RST,
  output logic UP,
  output logic EN,
  output logic FLIP,
  output logic TX,
  output logic DONE
);

  localparam int LongCycles  = 1024;
  localparam int GapCycles   = 4;
  localparam int Width       = $clog2(LongCycles);

  typedef enum logic [2:0] {
    Idle,
    Clear,
    Release,
    Reset,
    Gap,
    Signal,
    Done
  } state_t;

  state_t           state;
  state_t           next_state;
  logic [Width-1:0] cycle;
  logic [Width-1:0] next_cycle;
  logic [Width-1:0] last;
  logic             long_held;

  // Phase length, held from the clear cycle on
  assign last = long_held ? Width'(LongCycles - 1) : Width'(ShortCycles - 1);

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------

  always_comb begin
    next_state = state;
    next_cycle = cycle + 1'b1;

    case (state)
      Idle, Done: if (START)                            next_state = Clear;
      Clear:                                            next_state = Release;
      Release:                                          next_state = Reset;
      Reset:      if (cycle == last)                    next_state = Gap;
      Gap:        if (cycle == Width'(GapCycles - 1))   next_state = Signal;
      Signal:     if (cycle == last)                    next_state = Done;
      default:                                          next_state = Idle;
    endcase

    if (next_state != state) next_cycle = '0;
  end

  // --------------------------------------------------------------------------
  // State and outputs
  // --------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B) begin
      state     <= Idle;
      cycle     <= '0;
      long_held <= 1'b0;
      CLR       <= 1'b1;
      RST       <= 1'b1;
      UP        <= 1'b1;
      EN        <= 1'b0;
      FLIP      <= 1'b0;
      TX        <= 1'b0;
      DONE      <= 1'b0;
    end else begin
      state <= next_state;
      cycle <= next_cycle;

      if (next_state == Clear) long_held <= LONG;

      // Clear one cycle, integrator reset two; Idle follows RESET_B alone
      CLR <= next_state == Idle || next_state == Clear;
      RST <= next_state == Idle || next_state == Clear || next_state == Release;

      // Count up through the reset phase, down from the gap on
      UP <= next_state == Idle || next_state == Clear || next_state == Release ||
            next_state == Reset;
      EN <= next_state == Reset || next_state == Signal;

      // Cf stays flipped from the first gap cycle to the next RST
      FLIP <= next_state == Gap || next_state == Signal || next_state == Done;

      // Charge transfer in the middle two gap cycles, so the column has the
      // last gap cycle to settle
      TX <= next_state == Gap && (next_cycle == 1 || next_cycle == 2);

      // Count valid until the next clear
      DONE <= next_state == Done;
    end
  end

endmodule
