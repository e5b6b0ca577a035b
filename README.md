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
sky130_fd_sc_hd cells (the phase generator's two delays are hand-written RC
stages, `spice/phase_delay.sp`), and the benches are plain ngspice decks in
`benches/`.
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

The column window is 0.25 to 1.05 V, 50 mV inside VREFN (0.20 V) and VREFP
(1.10 V). At either reference the loop sits on its overload edge, where a
per-cycle offset, or a Cr/Cs mismatch, walks the integrator out of its
swing and is no longer cancelled by CDS, so a full 0.8 V difference needs
a reset level of 1.05 V.

## Results

The channel converts within one count of the ideal count at tt, ss and ff
with three mismatch samples each; the counter equals the decisions that
the DAC applied in every run. Settling, gain, phase margin, noise,
start-up and power are met at every corner they name, with the OTA, the
comparator and the capacitor array simulated from their extracted layouts
and the switch network, bias and logic from the schematic. It is not
signed off yet: the design's own rows on the flip, the column's settling
and the decision latch's flips under gear are open, and the model, the
sequencer and the flow are not built. Each drawn block is signed off alone
by its own configuration (`signoff/ota.toml`, `signoff/comparator.toml`,
`signoff/intcap.toml`: DRC in KLayout and Magic, LVS, one row on the
extracted netlist).

The table below gives the rows of the sign-off configuration
`signoff/ourcolsd.toml`. It is the table
`build/signoff/ourcolsd/spec/table.md` of one run, `signoff run
signoff/ourcolsd.toml` inside `.ci/run` on a clean clone of commit
313b57a, with the OTA, comparator and capacitor array extracted. "sample
N" is a fixed-seed mismatch run. Noise is an estimate
from `.noise`, since ngspice has no periodic noise analysis. "On the
schematic" in the status column means that some blocks stay schematic.

<!-- table from doc/tables.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, typical | at most 1 | 1 | count | tt | 1 | 1 | met on the schematic |
| 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, every corner with mismatch | at most 2 | 1 | count | ss sample 2 | 0 | 1 | met on the schematic |
| 64+64-cycle CDS conversion at a 20 MHz modulator clock, typical | at most 2 | 2 | count | tt fclk=20000000.0 | 2 | 2 | met on the schematic (stretch) |
| residual offset after CDS, no trim, reported | no limit | 878.66 | uV | tt | 878.66 | 878.66 | measured on the schematic (stretch) |
| channel power at 10 MHz, every block and all the logic as transistors | at most 500 | 337.23 | uW | tt | 337.23 | 337.23 | met on the schematic |
| integrator settling to 0.1% of its largest step | at most 40 | 38.185 | ns | tt | 35.334 | 38.185 | met on the schematic |
| OTA DC gain, least over the integrator output swing | at least 66 | 66.158 | dB | ff | 66.158 | 69.09 | met on the schematic |
| OTA phase margin in the integrating configuration | at least 60 | 61.055 | deg | ff | 61.055 | 72.341 | met on the schematic |
| input-referred noise per 64+64-cycle conversion, estimate from .noise, pixel excluded | at most 60 | 56.212 | uV | ff temp=85 | 50.718 | 56.212 | met on the schematic |
| constant-gm bias start-up from a 1 us supply ramp to 90% of its current | at most 5 | 0.94851 | us | ss | 0.75849 | 0.94851 | met on the schematic |
| model INL over the 10-bit, 1024+1024-cycle conversion | at most 1 |  | LSB |  |  |  | not measured |
| model against transistors on the 64+64-cycle conversion, worst \|difference\| | at most 1 |  | count |  |  |  | not measured |
| self-checking logic bench around the model, failed checks | at most 0 |  | count |  |  |  | not measured |
| self-checking logic bench around the model, conversions checked | at least 16 |  | count |  |  |  | not measured |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| stock OpenROAD flow, routing violations | at most 0 |  | count |  |  |  | not measured |
| worst setup slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| \|V after FLIP + V before FLIP\|, share of a Vr, worst input | at most 5 | 5.5625 | % | ff sample 2 | 0.82247 | 5.5625 | missed on the schematic |
| count against the applied decisions, worst input | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| edges of DEC within 1 ns of phi2e high | at most 0 | 2 | count | ff sample 3 | 0 | 2 | missed on the schematic |
| DEC in phi2 against the comparator 10 ns after its strobe | at most 0 | 1 | count | ff sample 2 | 0 | 1 | missed on the schematic |
| least OUT at the end of an enabled phi2 | at least 0.475 | 0.4766 | V | ss sample 2 | 0.4766 | 0.48586 | met on the schematic |
| greatest OUT at the end of an enabled phi2 | at most 0.925 | 0.90569 | V | ff sample 3 | 0.90046 | 0.90569 | met on the schematic |
| least unloaded column level of the inputs | at least 0.2 | 0.25 | V | tt sample 1 | 0.25 | 0.25 | met on the schematic |
| greatest unloaded column level of the inputs | at most 1.1 | 1.055 | V | tt sample 1 | 1.055 | 1.055 | met on the schematic |
| phi1 top-plate charge noise over sqrt(kT(Cs + Cr))/Cs, drawn capacitors | at least 0.8, at most 1.2 | 0.85611 | ratio | ss temp=85 | 0.85611 | 0.97659 | met on the schematic |
| \|COL at phi1e fall - COL at the cycle's start\|, share of 0.8 V, worst sample | at most 0.05 | 1.0795 | % | ss sample 2 | 0.55192 | 1.0795 | missed on the schematic |
| comparator decision on 1 mV after the strobe | at most 5 | 3.995 | ns | ss | 0.793 | 3.995 | met on the schematic |
| wrong comparator decisions on +-1 mV at three common modes | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| least non-overlap gap between phi1 and phi2 | at least 1 | 1.1226 | ns | ff | 1.1226 | 2.4442 | met on the schematic |
| greatest non-overlap gap between phi1 and phi2 | at most 3 | 2.6673 | ns | ss | 1.1524 | 2.6673 | met on the schematic |
| transistor counter just before the first EN fall, 64 decisions high | at least 64, at most 64 | 64 | count | tt sample 1 | 64 | 64 | met on the schematic |
| transistor counter after the first inversion, end of the gap | at least -65, at most -65 | -65 | count | tt sample 1 | -65 | -65 | met on the schematic |
| transistor counter after the second inversion, 64 - 33 | at least 31, at most 31 | 31 | count | tt sample 1 | 31 | 31 | met on the schematic |
| \|transistor count - applied decisions\|, power bench | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
<!-- end of table -->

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

A 64+64 conversion cost 191 to 204 s of one core over the ten 10 MHz
conversion runs of the sign-off run above (`cpu_s_per_conversion`,
ngspice's analysis time over its five conversions, four runs sharing the
8-core machine), against a budget of 100 s on an idle machine, so that
budget is open (`signoff/pending`). On an idle machine a single conversion
by the first command below took 160.5 s of analysis on commit 313b57a
(count 1, ideal 0), and 203.0 s in another run of the same commit ten
minutes earlier, so one run's figure can be off by a quarter on this
machine. With the drawn blocks extracted and their fingers merged it took
172.6 s before the OTA's last two changes, against 182.6 s with every
block schematic and 340.8 s without the merge (design failures, note
1.11). The conversion deck holds 132 MOS in the
analog blocks as simulated (the merged OTA and comparator with their
dummies), 116 in the phase generator and 44 in the
column front; the counter's 458 run in the replay. The all-transistor
conversion (`make conversion-transistors`, ff, gear with `trtol=1`) took
1327 s a conversion in an earlier design.

The whole `.ci/run` of commit 313b57a took 3582 s of wall time and 230.4
CPU-minutes (user plus system, printed at its end) on the 8-core machine,
with `signoff run` on four cores. That is over the 200 CPU-minutes that a
two-hour CI on a 2-core machine allows, and is listed in
`signoff/pending`: the eleven conversion runs took 182 CPU-minutes of it,
`logic_check` 22 and the `power` bench 9. The run of commit 25aaf4f, with
every block schematic, took 2631 s and 167.3 CPU-minutes.

## Fresh machine

The project needs the tools of this machine kind: ngspice, Yosys with
read_slang, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool. Only a SIGNOFF PASS verdict of `signoff run` is
signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run one 64+64 conversion at typical, 10 MHz, equal reset and signal
levels of 1.05 V, and print its count and the ideal count (`count_1`,
`ideal_1`; about 5 minutes on an idle machine):

    make && signoff sim signoff/ourcolsd.toml conversion --corner tt --samples 0 --at fclk=1e7 --at inputs=1

The rows printed after it are judged at the settings given, so the 20 MHz
row is then read at 10 MHz. Without `--at inputs=1` the bench runs its five
inputs across 0 to 0.8 V.

Run the tests (logic benches in Icarus, then the measurement code; pytest
is installed if it is missing):

    make test

CI runs `.ci/run`, which builds from source (the layouts and the merged
extractions too), runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`.
`signoff/ota.toml`, `signoff/comparator.toml` and `signoff/intcap.toml`
sign off each drawn block alone (DRC in KLayout and Magic, LVS, its rows on
the extracted netlist); the planted faults are a slip in the bias mirror's
width (caught by `settling`) and a miscount in the capacitor array's map
(caught by LVS). `make crossed` runs one bench a block at the crossed corners of
`signoff/crossed/corners.toml`, outside CI.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file: switches, intcap, ota, bias, comparator, channel |
| `rtl/` | column logic (front and counter) and phase generator |
| `benches/` | ngspice decks, the bench pixel and sequence, the counter replay |
| `tb/` | Icarus benches of the logic |
| `ourcolsd/` | Python measurement code of the benches, finger merge of extracted netlists |
| `tests/` | tests of the measurement code, planted faults |
| `flow/` | netlist writer of the synthesised logic |
| `layout/` | klayout.db scripts of the drawn blocks (OTA, comparator, capacitor array) |
| `signoff/` | sign-off configurations (channel, OTA, comparator, capacitor array; crossed corners under `crossed/`), copy of the locked limits, pending list |
| `doc/` | datasheet, design review, design failures |
