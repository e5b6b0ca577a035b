// ----------------------------------------------------------------------------
// counter_replay.sv  --  gate-level column counter on recorded lines
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Reads "time_ns clear_b en count_b" lines, applies each at its time and
// writes "time_ns count" at every change of the count, bits as 0, 1 or x.
module counter_replay;

  logic        clear_b = 1'b0;
  logic        enable  = 1'b0;
  logic        count_b = 1'b1;
  wire  [11:0] count;

  string       events_path;
  string       counts_path;
  integer      events;
  integer      counts;
  integer      fields;
  integer      lines;
  real         when;
  integer      clear_level;
  integer      enable_level;
  integer      count_level;

  column_counter counter (.CLEAR_B(clear_b), .EN(enable), .COUNT_B(count_b), .Q(count));

  always @(count)
    if (counts != 0) $fdisplay(counts, "%0.4f %b", $realtime, count);

  initial begin
    counts = 0;
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("counts=%s", counts_path))
      $fatal(1, "replay: give +events=FILE and +counts=FILE");
    events = $fopen(events_path, "r");
    if (events == 0) $fatal(1, "replay: cannot read %s", events_path);
    counts = $fopen(counts_path, "w");
    if (counts == 0) $fatal(1, "replay: cannot write %s", counts_path);
    $fdisplay(counts, "%0.4f %b", $realtime, count);

    // Line levels in time order
    lines = 0;
    while (!$feof(events)) begin
      fields = $fscanf(events, "%f %d %d %d\n", when, clear_level, enable_level, count_level);
      if (fields != 4) $fatal(1, "replay: line %0d of %s is garbled", lines + 1, events_path);
      if (when < $realtime) $fatal(1, "replay: line %0d goes back in time", lines + 1);
      #(when - $realtime);
      clear_b = clear_level[0];
      enable  = enable_level[0];
      count_b = count_level[0];
      lines++;
    end
    if (lines == 0) $fatal(1, "replay: %s holds no events", events_path);

    // Let the last ripple settle
    #50;
    $fdisplay(counts, "end %0d", lines);
    $fclose(counts);
    $finish;
  end

endmodule
