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

The first cut is whole and converts, but it is not yet signed off. At
typical four of the five inputs land within one count of the ideal count,
and one conversion loses bit 6 of its count, a counter fault that is not
found yet (design failures, note 3.5); the corner runs show the same fault.

The table below gives the figures of the sign-off configuration
`signoff/ourcolsd.toml`, all from the schematic (no layout is drawn yet).
They come from one run: `signoff run signoff/ourcolsd.toml` inside `.ci/run`
on a clean clone of commit 9292d79, whose table is
`build/signoff/ourcolsd/spec/table.md`. "3 samples" means a fixed-seed
mismatch run at each of tt, ss and ff. Noise is an estimate from `.noise`,
since ngspice has no periodic noise analysis. The offset at tt is read from
the zero input, whose count carries the lost bit.

| Figure | Limit | Worst | Where | tt | Unit | Status |
|---|---|---|---|---|---|---|
| 64+64 conversion, worst abs(count - ideal), tt | at most 1 | 64 | tt | 64 | count | missed |
| the same, tt ss ff, 3 samples each | at most 2 | 158 | ff sample 1 |  | count | missed |
| the same at 20 MHz, tt (stretch) | at most 2 | 2 | tt fclk=20000000.0 | 2 | count | met (stretch) |
| residual offset after CDS, tt | reported | -8.993e+05 | tt | -8.993e+05 | uV | reported |
| channel power, logic included, tt, 10 MHz | at most 500 | 253.5 | tt | 253.5 | uW | met |
| integrator settling to 0.1% of a Vr | at most 40 | 56.77 | ss | 32 | ns | missed |
| OTA DC gain, least over 0.475 to 0.925 V | at least 66 | 67.1 | ff | 71.73 | dB | met |
| phase margin, least of phi2, hold, reset | at least 60 | 63.1 | ff | 68.55 | deg | met |
| input noise a conversion, 85 C, .noise estimate | at most 60 | 91.25 | ff temp=85 | 84.75 | uV | missed |
| bias start-up to 90% | at most 5 | 0.9486 | ss | 0.8194 | us | met |
| unknown outputs after reset (Icarus) | at most 0 | 0 | tt | 0 | count | met |
| flip error, share of a Vr, 3 samples | at most 5 | 7.253 | ff sample 3 |  | % | missed |
| least OUT at the end of phi2, 3 samples | at least 0.475 | 0.4051 | ff sample 1 |  | V | missed |
| greatest OUT at the end of phi2, 3 samples | at most 0.925 | 1.128 | ss sample 2 |  | V | missed |
| least unloaded column level | at least 0.20 | 0.25 | tt sample 1 |  | V | met |
| greatest unloaded column level | at most 1.10 | 1.055 | tt sample 1 |  | V | met |
| comparator decision on 1 mV | at most 5 | 1.986 | ss | 0.609 | ns | met |
| wrong comparator decisions | at most 0 | 0 | tt | 0 | count | met |
| least phi1-phi2 gap | at least 1 | 1.132 | ff | 1.463 | ns | met |
| greatest phi1-phi2 gap | at most 3 | 2.688 | ss | 1.565 | ns | met |
| count of the synthesised logic, 8+8 cycles | -3 | -3 | tt | -3 | count | met |

Rows not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`.

## CPU time

A 64+64 conversion of the whole channel (722 MOS: 120 in the analog blocks,
502 in the column logic and 116 in the phase generator, as kit cells) takes
369 s of one core at tt, and 250 to 374 s over the eleven conversion runs,
against a budget of 150 s. These are the ngspice analysis times of the runs
in the sign-off run above, divided by their five conversions (figure
`cpu_s_per_conversion` of the conversion bench); the 0.5 ns step limit that
the ripple counter needs costs about half of it. The whole `.ci/run` took
3400 s of wall time on the 8-core machine in that run.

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
