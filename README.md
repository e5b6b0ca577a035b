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

The table below gives the figures of the sign-off configuration
`signoff/ourcolsd.toml`, all from the schematic (no layout is drawn yet),
from the run named in each line. "sign-off run" is `signoff run
signoff/ourcolsd.toml` on this commit; its table is
`build/signoff/ourcolsd/spec/table.md`. Noise is an estimate from `.noise`,
as ngspice has no periodic noise analysis.

RESULTS_TABLE

Rows not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`.

## CPU time

A 64+64 conversion of the whole channel (about 970 transistors with the kit
cells of the logic) takes CPU_PER_CONVERSION s of one core at tt, against a
budget of 150 s. It is the ngspice analysis time of the sign-off run divided
by its five conversions (figure `cpu_s_per_conversion` of the conversion
bench). The whole `.ci/run` took CI_WALL on the 8-core machine.

## Fresh machine

The project needs the tools of this machine kind: ngspice, Yosys with
read_slang, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool. Only a SIGNOFF PASS verdict of `signoff run` is
signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run a 64+64 conversion of the five inputs at typical and print the counts:

    make && signoff sim signoff/ourcolsd.toml conversion --corner tt --samples 0 --at fclk=1e7

Run the tests (logic benches in Icarus, then the measurement code):

    make test

CI runs `.ci/run`, which builds from source, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file: switches, intcap, ota, bias, comparator, channel |
| `rtl/` | column logic and phase generator |
| `benches/` | ngspice decks and the bench pixel |
| `tb/` | Icarus benches of the logic |
| `ourcolsd/` | Python measurement code of the benches |
| `tests/` | tests of the measurement code, planted faults |
| `flow/` | netlist writer of the synthesised logic |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
| `doc/` | datasheet, design review, design failures |
