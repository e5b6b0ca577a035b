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
`benches/`. The channel's real-number model is SystemVerilog in `model/`,
the global sequencer is RTL in `rtl/sequencer.sv`, and `flow/run.sh` takes
the column logic and the sequencer through the kit's stock OpenROAD flow.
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

The channel converts every input to its ideal count at tt, ss and ff with
three mismatch samples each; the counter equals the decisions that the
DAC applied, and the channel's pins carry the sequencer RTL's levels, in
every run. Settling, gain, phase margin, noise, start-up and power are met
at every corner they name, with the OTA, the comparator and the capacitor
array simulated from their extracted layouts and the switch network, bias
and logic from the schematic. Settling is held on the rising step of a Vr
and on the smallest falling step, which the DAC's switch to VREFP sets,
the latter also at ss, 1.98 V, -20 C. The real-number model reads an INL
of at most 0.34 LSB over the 10-bit conversion and agrees with the
transistors within one count at every corner (model parameters from block
runs on the extracted OTA, comparator and array); the logic bench around
it, the reset test and the stock OpenROAD flow of the column logic and the
sequencer meet their rows, and the four planted faults are caught. It is
not signed off yet. The design's own rows on the column's settling and on
OUT's lowest level are open, and so are the OTA's gain at 1.62 V and 85 C
(tt, ss and ff) and its settling at 85 C (tt and ss). The settling, gain
and loop benches do not yet show every configuration that occurs (the
falling step of a Vr, the swing plus 15 mV, HOLD floating), and the OTA
misses there; a second cut of the OTA met them at tt and ff but not at
ss, and with the constant-gm bias it needs about 40 to 55% more current
than 500 uW allows (design failures, note 2.13; see `signoff/pending`).
Switching two thirds of the OTA's current on only while the top plates
are on VG met every loop configuration on the schematic at less average
current; with the switched sinks on their own gate line, cancelling
charge on both lines and a longer output cascode, a schematic cut met
the locked settling, gain and loop limits with thin margins, and is not
yet drawn (design failures, note 2.15). Each drawn block is signed off
alone by its own configuration (`signoff/ota.toml`,
`signoff/comparator.toml`, `signoff/intcap.toml`: DRC in KLayout and
Magic, LVS, one row on the extracted netlist).

The table below gives the rows of the sign-off configuration
`signoff/ourcolsd.toml`. It is the table
`build/signoff/ourcolsd/spec/table.md` of one run, `signoff run
signoff/ourcolsd.toml` on a clean clone of commit 2666126, with the OTA,
comparator and capacitor array extracted; the figures of the text above
come from the same run, and the `.ci/run` of commit 9cd60ce printed the
same figures. "sample N" is a fixed-seed mismatch run. Noise is
an estimate from `.noise`, since ngspice has no periodic noise analysis.
"On the schematic" in the status column means that some blocks stay
schematic. The conversion runs also print the analog error in counts,
D - N (x_R - x_S)/Vr - V_S/(a Vr), which shows the margin that the
integer rows hide: its worst over the five inputs was 0.25 to 0.30 count
at tt, 0.37 to 0.54 at ss and 0.27 to 0.32 at ff over the mismatch
samples, 0.30 in the typical run and 2.31 at tt and 20 MHz, in the same
run.

<!-- table from doc/tables.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, typical | at most 1 | 0 | count | tt | 0 | 0 | met on the schematic |
| 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, every corner with mismatch | at most 2 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| 64+64-cycle CDS conversion at a 20 MHz modulator clock, typical | at most 2 | 2 | count | tt fclk=20000000.0 | 2 | 2 | met on the schematic (stretch) |
| residual offset after CDS, no trim, reported | no limit | 793.94 | uV | tt | 793.94 | 793.94 | measured on the schematic (stretch) |
| channel power at 10 MHz, every block and all the logic as transistors | at most 500 | 345.54 | uW | tt | 345.54 | 345.54 | met on the schematic |
| integrator settling to 0.1% of its largest step | at most 40 | 37.874 | ns | tt | 35.21 | 37.874 | met on the schematic |
| OTA DC gain, least over the integrator output swing | at least 66 | 66.158 | dB | ff | 66.158 | 69.09 | met on the schematic |
| OTA phase margin in the integrating configuration | at least 60 | 61.055 | deg | ff | 61.055 | 72.341 | met on the schematic |
| input-referred noise per 64+64-cycle conversion, estimate from .noise, pixel excluded | at most 60 | 56.214 | uV | ff temp=85 | 50.719 | 56.214 | met on the schematic |
| constant-gm bias start-up from a 1 us supply ramp to 90% of its current | at most 5 | 0.94851 | us | ss | 0.75849 | 0.94851 | met on the schematic |
| model INL over the 10-bit, 1024+1024-cycle conversion | at most 1 | 0.3375 | LSB | ff | 0.0632 | 0.3375 | met on the schematic |
| model against transistors on the 64+64-cycle conversion, worst \|difference\| | at most 1 | 1 | count | ff | 0 | 1 | met on the schematic |
| self-checking logic bench around the model, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| self-checking logic bench around the model, conversions checked | at least 16 | 19 | count | tt | 19 | 19 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| stock OpenROAD flow, routing violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack at slow and fast corners with a 5% derate | at least 0 | 0.3495 | ns | tt | 0.3495 | 0.3495 | met |
| worst hold slack at slow and fast corners with a 5% derate | at least 0 | 0.2477 | ns | tt | 0.2477 | 0.2477 | met |
| \|V after FLIP + V before FLIP\|, share of a Vr, worst input | at most 5 | 4.982 | % | ff sample 2 | 0.39015 | 4.982 | met on the schematic |
| count against the applied decisions, worst input | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| cycles times pins (CLR, RST, UP, EN, FLIP) whose level differs from the sequencer RTL's log | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| edges of DEC within 1 ns of phi2e high | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| DEC in phi2 against the comparator 10 ns after its strobe | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| least OUT at the end of an enabled phi2 | at least 0.475 | 0.47439 | V | ff sample 3 | 0.47439 | 0.49013 | missed on the schematic |
| greatest OUT at the end of an enabled phi2 | at most 0.925 | 0.90995 | V | ss sample 1 | 0.89367 | 0.90995 | met on the schematic |
| least unloaded column level of the inputs | at least 0.25 | 0.25 | V | tt sample 1 | 0.25 | 0.25 | met on the schematic |
| greatest unloaded column level of the inputs | at most 1.05 | 1.05 | V | tt sample 1 | 1.05 | 1.05 | met on the schematic |
| phi1 top-plate charge noise over sqrt(kT(Cs + Cr))/Cs, drawn capacitors | at least 0.8, at most 1.2 | 0.85617 | ratio | ss temp=85 | 0.85617 | 0.97669 | met on the schematic |
| \|COL at phi1e fall - COL at the cycle's start\|, share of 0.8 V, worst sample | at most 0.05 | 1.1385 | % | ss sample 1 | 0.5557 | 1.1385 | missed on the schematic |
| comparator decision on 1 mV after the strobe | at most 5 | 2.8786 | ns | ss | 0.828 | 2.8786 | met on the schematic |
| wrong comparator decisions on +-1 mV at three common modes | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| least non-overlap gap between phi1 and phi2 | at least 1 | 1.196 | ns | ff sample 2 | 1.196 | 2.238 | met on the schematic |
| greatest non-overlap gap between phi1 and phi2 | at most 3 | 2.37 | ns | ss sample 3 | 1.224 | 2.37 | met on the schematic |
| transistor counter just before the first EN fall, 64 decisions high | at least 64, at most 64 | 64 | count | tt sample 1 | 64 | 64 | met on the schematic |
| transistor counter after the first inversion, end of the gap | at least -65, at most -65 | -65 | count | tt sample 1 | -65 | -65 | met on the schematic |
| transistor counter after the second inversion, 64 - 33 | at least 31, at most 31 | 31 | count | tt sample 1 | 31 | 31 | met on the schematic |
| \|transistor count - applied decisions\|, power bench | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| OTA DC gain, least over the integrator output swing, 1.62 V and 85 C | at least 66 | 55.431 | dB | ff temp=85 vdd=1.62 | 55.431 | 64.694 | missed on the schematic |
| OTA phase margin, least of the loop configurations, 1.62 V and 85 C | at least 60 | 59.315 | deg | ff temp=85 vdd=1.62 | 59.315 | 68.485 | missed on the schematic |
| integrator settling to 0.1% of its largest step, 1.62 V and 85 C | at most 40 | 45.379 | ns | ss temp=85 vdd=1.62 | 38.202 | 45.379 | missed on the schematic |
| integrator settling of the smallest falling step (b = 1, COL 1.05 V) to 0.1% of its largest step | at most 40 | 25.64 | ns | ss | 22.032 | 25.64 | met on the schematic |
| integrator settling of the smallest falling step (b = 1, COL 1.05 V) to 0.1% of its largest step, 1.98 V and -20 C | at most 40 | 25.464 | ns | ss temp=-20 vdd=1.98 | 25.464 | 25.464 | met on the schematic |
| delay cells of the delayed enable kept in the routed netlist | at least 3, at most 3 | 3 | count | tt | 3 | 3 | met |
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

The sequencer's levels (CLR, RST, UP, EN, FLIP and the bench pixel's
transfer gate) come from an Icarus run of the sequencer RTL
(`tb/sequence_log_tb.sv`, `make sequence`), written as PWL sources whose
edges lie at cycle numbers times {tcyc} behind 1 kOhm, so 20 MHz scales.
The post step checks the channel's five pins against the RTL's own log in
every cycle of the run (row `sequence_mismatches`), so the deck and the
switch network can never read FLIP differently from the sequencer. The
bench pixel holds its transfer gate from the sequencer's TX pulse to the
next clear, since it stands for the photodiode's charge by a held level.
The power deck takes the same RTL's run at N = 16 (its short length is a
parameter, 64 by default; `make sequence` writes both).

Kit logic rings under ngspice's trapezoidal rule, so every deck that holds
kit logic integrates by gear, with `trtol=1` where the transistor counter
runs (design failures, notes 3.6 to 3.10). The conversion and counter decks
run with device bypass, which skips a device whose terminal voltages moved
by less than the tolerances (note 3.15). The conversion bench also holds
the decision latch still while the top plates reach VG, and its output equal
to the comparator's decision.

## CPU time

The phase generator's two delays are RC stages, one poly resistor charging
one MIM capacitor into one inverter each, in place of a chain of twelve kit
delay cells and inverters whose slow internal nodes set the time step after
every CLK edge (design failures, note 1.13): one 64+64 conversion at tt
took 210 s of analysis against 350 s with the kit cells, side by side on
this machine. ngspice's own count of an 8+8 conversion then put 72% of the
analysis in evaluating the devices, so the conversion and counter decks
run with device bypass: 18.3 and 19.5 s against 22.6 and 27.3 s for 8+8
cycles side by side, with the same time points (copies of one tt run of
`conversion`, OTA, comparator and array extracted, the rest schematic;
note 3.15).

Machines of this kind differ in speed. On the machine of the earlier runs,
idle, the deck of the first command below (one conversion), rerun alone in
ngspice, took 130.3 s of analysis (count 0, ideal 0), against 141.6 to
200.8 s before device bypass and 263.7 s with the kit delay cells, and the
ten 10 MHz conversion runs of the sign-off run of commit 0bb7713 cost 113
to 153 s a conversion. On the machine of the sign-off run above the ten
runs cost 50 to 57 s a conversion (`cpu_s_per_conversion`, ngspice's
analysis time over its five conversions, four runs sharing the 8-core
machine), and the deck with the DAC's earlier switch 49 to 53 s at ff on
the same machine (`signoff sim` of `conversion`, three samples, OTA,
comparator and array extracted), so the difference is the machine's. The
budget of 90 s a conversion on an idle machine is met on that machine and
not on the earlier one, and stays listed with its attempts in
`signoff/pending`. The all-transistor conversion (`make
conversion-transistors`, ff, gear with `trtol=1`) took 1327 s a conversion
in an earlier design.

The whole `.ci/run` of commit 9cd60ce took 1465 s of wall time and 92.0
CPU-minutes (user plus system, printed at its end) on the faster 8-core
machine, with `signoff run` on four cores; its eleven conversion runs took
49.9 CPU-minutes (51 to 59 s a conversion) and the `agreement` bench 9.4.
On the earlier machine the run of commit 25aa442 took 3564 s and 219.3
CPU-minutes: the eleven conversion runs 123.3 (182 in the run of commit
498b073), `logic_check` 27.9 (41), the `power` bench 5.7, the `agreement`
bench 21.5, the `model` bench 3.3 and the `flow` bench about 6. The run of
commit 3827e72, before the agreement bench, took 191.4 CPU-minutes and
3151 s, and that of commit 0bb7713 3522 s and 217.8 CPU-minutes. The
budget of 200 CPU-minutes, the most that ends within two hours on a 2-core
machine, holds on the faster machine and not on the earlier one, and stays
listed in `signoff/pending`. A profile of the conversion deck found no
block that sets its time points (design failures, note 3.15).

## Fresh machine

The project needs the tools of this machine kind: ngspice, Yosys with
read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a SIGNOFF PASS verdict of `signoff run` is
signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run one 64+64 conversion at typical, 10 MHz, equal reset and signal
levels of 1.05 V, and print its count and the ideal count (`count_1`,
`ideal_1`; about 2.5 minutes on this machine, idle):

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
the extracted netlist). The four planted faults are patches applied to a
copy: a slip in the width of the bias block's OTA output (caught by `settling`), a
miscount in the capacitor array's map (caught by LVS), FLIP sent as a
one-cycle pulse by the sequencer (caught by the logic bench) and the DAC's
switch to VREFP drawn at a tenth of its width (caught by the model's INL,
whose settling parameter it moves). `make crossed` runs one bench a block at the crossed corners of
`signoff/crossed/corners.toml`, outside CI.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file: switches, intcap, ota, bias, comparator, phase delay stage, channel |
| `rtl/` | column logic (front and counter), phase generator, sequencer |
| `model/` | real-number model of the channel and its INL bench |
| `benches/` | ngspice decks (the power and all-transistor decks share `power_core.sp`), the bench pixel and conditions, the counter replay |
| `tb/` | Icarus benches of the logic: counter, reset, logic bench around the model, sequencer log for the decks |
| `ourcolsd/` | Python measurement code of the benches (conversion, power, sequence, model, INL, flow), finger merge of extracted netlists |
| `tests/` | tests of the measurement code (inputs under `cases/`), planted faults under `faults/` |
| `flow/` | stock OpenROAD flow of the column logic and sequencer (run.sh, configurations, SDC, keep and report scripts), netlist writer of the synthesised logic |
| `layout/` | klayout.db scripts of the drawn blocks (OTA, comparator, capacitor array) |
| `signoff/` | sign-off configurations (channel, OTA, comparator, capacitor array; crossed corners under `crossed/`), copy of the locked limits, pending list |
| `doc/` | datasheet, design review, design failures, plot and table scripts |
