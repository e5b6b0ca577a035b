# ourcolsd

ourcolsd is one column of a column-parallel incremental delta-sigma ADC for a
low-light scientific image sensor, on SKY130 with 1.8 V devices and
cap_mim_m3_1 capacitors. A first-order switched-capacitor loop converts the
pixel's reset level and then its signal level into one up/down count of N+N
cycles, so correlated double sampling and the averaging of N samples happen
inside the modulator clocks. Between the two phases the feedback capacitor Cf
is flipped, which carries the reset-phase residue into the signal phase with
its sign inverted, so the count holds one quantisation residue of less than
one count. The full conversion is 1024+1024 cycles (10 bits); the transistor
benches run 64+64.

The circuits are hand-written SPICE subcircuits in `spice/`, the per-column
logic and phase generator are SystemVerilog in `rtl/` synthesised to
sky130_fd_sc_hd cells, and the benches are plain ngspice decks in `benches/`.
The datasheet is `doc/datasheet.rst`.

## Block diagram

```
            +---------------- switch network ----------------+
 COL ---TG--+ Cs bottom   Cs,Cr top --+-- VG --+            |
 VREFP -----+ Cr bottom (DAC)         |        |  Cf (flip) |
 VREFN -----+                         |   +----+---||---+   |
 VCM -------+ top precharge           |   |    +-------+-+--+
            +-------------------------+   |   OTA      |
                                          +--(-)       +---- OUT --+
                              VCM ---------(+)  folded cascode     |
                                                                   v
 CLK --> phase_gen --> phi1 phi1e phi2 phi2e strobe --------> comparator
                                                   preamp, StrongARM, SR
 CLR EN ----------------------------------------------> column_logic <-+
                                                       decision latch
                                                       DAC select
                                                       12-bit ripple counter
                                                       with bit inversion
                                                          |
                                                       D[11:0], DEC
 constant-gm bias with start-up --> OTA, comparator preamp
```

## Results

The channel converts at typical: at tt the five 64+64 conversions land
within one count of the ideal count, and the counter equals the decisions
that the DAC applied in every run. It is not signed off yet: the rows over
corners and mismatch, settling, noise, the flip, the OUT swing and the
decision latch's flips under gear are open, and the model, the sequencer,
the flow and the layouts are not built.

The table below gives the rows of the sign-off configuration
`signoff/ourcolsd.toml`, all from the schematic (no layout is drawn yet).
It is the table `build/signoff/ourcolsd/spec/table.md` of one run,
`signoff run signoff/ourcolsd.toml` inside `.ci/run` on a clean clone of
commit @@COMMIT@@. "sample N" is a fixed-seed mismatch run. Noise is an
estimate from `.noise`, since ngspice has no periodic noise analysis.

@@TABLE@@

Rows not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`.

## Conversion bench

The conversion bench (`benches/conversion.sp`) simulates the channel on the
bench pixel with every analog block, the phase generator, the decision
latch, the DAC select and the count gate as transistors. The twelve counter
stages are a pure sink of the count, enable and clear lines, so the post
step replays their synthesised gate-level netlist in Icarus on the lines
that the run recorded (`benches/counter_replay.sv`), and checks the count
against the decisions that the DAC applied in each enabled phi2. Each line
carries the kit pin load of the stages it feeds. The transistor counter is
held by `logic_check` (long carries and both inversions at every corner and
three mismatch samples) and by the `power` bench, in which every block and
all the logic are transistors. The all-transistor 64+64 conversion stays
available as `make conversion-transistors` (ff, mismatch samples 1 and 2).

Kit logic rings under ngspice's trapezoidal rule, so every deck that holds
kit logic integrates by gear, with `trtol=1` where the transistor counter
runs (design failures, notes 3.6 to 3.10). The conversion bench also holds
the decision latch still while the top plates reach VG, and its output equal
to the comparator's decision.

## CPU time

@@CPU@@

## Fresh machine

The project needs the tools of this machine kind: ngspice, Yosys with
read_slang, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool. Only a SIGNOFF PASS verdict of `signoff run` is
signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run the five 64+64 conversions at typical, 10 MHz, and print the counts and
the ideal counts (about @@MINUTES@@ minutes):

    make && signoff sim signoff/ourcolsd.toml conversion --corner tt --samples 0 --at fclk=1e7

Run the tests (logic benches in Icarus, then the measurement code; pytest
is installed if it is missing):

    make test

CI runs `.ci/run`, which builds from source, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file: switches, intcap, ota, bias, comparator, channel |
| `rtl/` | column logic (front and counter) and phase generator |
| `benches/` | ngspice decks, the bench pixel and sequence, the counter replay |
| `tb/` | Icarus benches of the logic |
| `ourcolsd/` | Python measurement code of the benches |
| `tests/` | tests of the measurement code, planted faults |
| `flow/` | netlist writer of the synthesised logic |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
| `doc/` | datasheet, design review, design failures |
