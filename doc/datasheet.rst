=====================================================
ourcolsd: column incremental delta-sigma ADC channel
=====================================================

.. ---------------------------------------------------------------------------
.. datasheet.rst  --  channel datasheet, schematic figures
.. ---------------------------------------------------------------------------

1 Description
=============

ourcolsd is one column of a column-parallel incremental delta-sigma ADC for a
low-light scientific image sensor, in SKY130 with 1.8 V devices and
cap_mim_m3_1 capacitors. A first-order switched-capacitor integrator converts
the pixel's reset level for N cycles and its signal level for N more, and one
up/down counter holds the difference D = D_R - D_S. Correlated double
sampling and the averaging of N samples therefore happen inside the
modulator clocks, and every constant error per cycle (OTA offset, charge
injection, comparator threshold) enters both phases alike and cancels.

Between the phases the plates of the feedback capacitor Cf are swapped, so
the integrator residue V = OUT - VG becomes -V. The reset-phase residue is
carried into the signal phase with its sign inverted, and the count holds a
single quantisation residue:

    D = N (Vrst - Vsig)/Vr + V_S/(a Vr),   a = Cs/Cf = 0.25,   Vr = 0.90 V

where V_S is the final residue, less than a Vr in magnitude. The full
conversion is 1024+1024 cycles (10 bits); the transistor benches run 64+64,
where full scale (0.8 V) is 57 counts.

2 Operation
===========

Each cycle starts at a rising CLK edge. In phi1 the bottom plate of Cs takes
COL, that of Cr takes VREFN, and both top plates sit at VCM. The comparator
strobes OUT against VCM at the start of phi1 and the decision latch passes
the result. In phi2 the bottom plate of Cs goes to VREFN, that of Cr to VREFP
when the latched decision b is 1 (else VREFN), and the top plates go to VG,
so V(k+1) = V(k) + a (x - b Vr) with x = COL - VREFN. In each enabled phi2
the counter counts the decision that drives the DAC.

Outside an enabled phi2 the OTA drives a 2 pF hold load on OUT, which keeps
the hold and reset loops stable. The load floats through phi2 and is
grounded again only once the comparator signals DONE, so the strobe decides
on the OUT that phi2 left and the kick of the load comes after the decision.

The phase generator delays CLK twice by d through RC stages, each a
res_high_po resistor charging a MIM capacitor into one inverter, and
forms phi1 = CLKd1 CLKd2, phi2 = ~CLKd1 ~CLKd2 and the early phases from
CLK and CLKd2 with kit gates, so the gap between phi1 and phi2 is d. Inside
the channel d is 1.19 ns at ff to 2.33 ns at ss over three mismatch
samples at each corner (rows ``phase_gap`` and ``phase_gap_max``, CI run
of commit 25aa442, generator on the schematic, OTA, comparator and array
extracted), and 1.12 to 2.19 ns at the crossed corners (section 6). A poly resistor and a
MIM capacitor spread far less over process, supply and temperature than
gate delays, and the restoring inverter pairs a standard and a low-Vt
PMOS so that its threshold stays at half the supply.

The cycle order of one conversion is given below. The sequencer
(``rtl/sequencer.sv``, one for the array) changes its outputs on the rising
CLK edge, with phi2e, which holds the last phi2 charge, already falling on
that edge; the conversion deck applies its levels 2 ns after the edge,
from an Icarus run of the same RTL, and checks them at the channel's pins
in every cycle. TX is high in cycles N+3 and N+4 and DONE in 2N+6; with
START held high the next conversion's cycle 0 follows DONE with no idle
cycle.

.. list-table::
   :header-rows: 1

   * - Cycles
     - CLR
     - RST
     - EN
     - FLIP
     - Action
   * - 0
     - 1
     - 1
     - 0
     - 0
     - counter and decision latch cleared, Cf shorted
   * - 1
     - 0
     - 1
     - 0
     - 0
     - Cf shorted
   * - 2 to N+1
     - 0
     - 0
     - 1
     - 0
     - reset phase, N cycles
   * - N+2
     - 0
     - 0
     - 0
     - 1
     - counter inverted at the EN fall; Cf flipped
   * - N+3 to N+5
     - 0
     - 0
     - 0
     - 1
     - pixel transfer, column settles; strobes decide on -V
   * - N+6 to 2N+5
     - 0
     - 0
     - 1
     - 1
     - signal phase, N cycles
   * - 2N+6
     - 0
     - 0
     - 0
     - 1
     - counter inverted at the EN fall; D valid

FLIP is a level, high from the first gap cycle until the next RST, and the
switch network takes it through a break-before-make pair. The counter is a
12-bit ripple counter of toggle flip-flops that inverts every bit at each
falling edge of EN: it counts D_R, holds ~D_R, counts D_S to ~D_R + D_S, and
the second inversion gives D_R - D_S in two's complement. UP is carried on the
sequencer bus for the array; the column does not use it.

3 Ports
=======

The subcircuit ``channel`` in ``spice/channel.sp`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDDA, VDDD
     - supply
     - 1.62 to 1.98 V
     - analog and digital supply
   * - VSS
     - ground
     - 0 V
     -
   * - COL
     - analog input
     - 0.25 to 1.05 V
     - column line, 50 mV inside the references
   * - VREFP, VREFN
     - reference
     - 1.10 V, 0.20 V
     - DAC references; VREFP also holds the n-well of the DAC's switch to it
   * - VCM
     - reference
     - 0.70 V
     - OTA common mode, top-plate precharge, comparator threshold
   * - CLK
     - digital input
     - 10 MHz, 50% duty
     - modulator clock
   * - CLR, RST, UP, EN, FLIP
     - digital input
     -
     - sequencer levels, shared by all columns
   * - D0 to D11
     - digital output
     - two's complement
     - count, valid after the second EN fall
   * - DEC
     - digital output
     -
     - latched decision, for test

The column window ends 50 mV inside each reference. At COL = VREFN
(x = 0) and COL = VREFP (x = Vr) the loop sits on its overload edges,
where a per-cycle offset c = (Cs + Cr)/Cf Vos = 0.5 Vos, or a Cr/Cs
mismatch, walks the integrator out of its swing (32 mV below it after 64
cycles for Vos = 1 mV) and CDS no longer cancels the offset; the 50 mV
covers several sigma of offset and injection. A full 0.8 V difference
therefore needs a reset level of 1.05 V, and a lower reset level leaves a
smaller usable difference. The conversion benches place the unloaded
reset level at 1.05 V and signal levels down to 0.25 V.

4 Blocks
========

The blocks and their first-cut sizes are listed below; the reasons for each
size are beside the devices in the SPICE files.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
     - Devices
   * - switch network
     - spice/switches.sp
     - lvt input TG, NMOS to VREFN, lvt NMOS to VG, lvt PMOS to VREFP in
       an n-well on VREFP, Cf flip and reset TGs, 2 pF hold load on OUT
       grounded after the comparator's DONE, local drivers and the hold
       latch
     - 64 MOS, 8 MIM units
   * - capacitors
     - spice/intcap.sp
     - Cs 2, Cr 2, Cf 8 units of 250 fF, common centroid in a ring of 18
       dummies; drawn (section 7)
     - 30 MIM units
   * - OTA
     - spice/ota.sp
     - folded cascode, lvt PMOS input pair with cascodes, NMOS and PMOS
       output cascodes on bypassed bias lines, 1 pF filter on the bias
       input, 0.75 pF on OUT; 96 uA tail; drawn (section 7)
     - 22 MOS, 4 MIM
   * - bias
     - spice/bias.sp
     - constant-gm with res_high_po, start-up, two 5 uA outputs
     - 9 MOS, 1 resistor
   * - comparator
     - spice/comparator.sp
     - resistor-loaded preamp, PMOS StrongARM, NAND SR latch, DONE gate;
       drawn (section 7)
     - 33 MOS, 2 resistors
   * - column logic
     - rtl/column_logic.sv
     - decision latch, DAC select, 12-bit ripple counter with bit inversion
     - 502 MOS as kit cells
   * - sequencer (one for the array)
     - rtl/sequencer.sv
     - CLR, RST, UP, EN, FLIP, TX, DONE for N = 64 or 1024 (LONG), flops on
       the rising CLK edge, asynchronous RESET_B, back-to-back conversions
       on START
     - 82 kit cells after synthesis
   * - phase generator
     - rtl/phase_gen.sv, spice/phase_delay.sp
     - phi1, phi1e, phi2, phi2e, strobe from CLK through two RC delay
       stages (res_high_po into a MIM capacitor, one inverter each) and
       kit gates
     - 48 MOS, 2 resistors, 2 MIM

5 Characteristics
=================

The figures below come from one run, ``signoff run signoff/ourcolsd.toml``
on a clean clone of commit 2666126; the ``.ci/run`` of commit 9cd60ce
printed the same figures. The OTA, the comparator and the capacitor array
are simulated from their extracted layouts; the switch network, bias and
logic from the schematic with junction areas, and the wiring between
blocks as estimated loads, so the status column reads "on the schematic".
Corners: tt 1.8 V 27 C; ss 1.62 V -20 C with high resistors and
capacitors; ff 1.98 V 85 C with low ones; "sample N" is a fixed-seed
mismatch run at that corner. The table is the run's own
(``build/signoff/ourcolsd/spec/table.md``). Noise is an estimate from
``.noise``: each phase's network is held static and its noise integrated,
since ngspice has no periodic noise analysis. Both phases read the charge
that the top plates carry when their early switch opens, over Cs; the
white part of each cycle weighs 2/N, and the phi2 term's flicker part
below fclk/2 is weighted by the conversion's own transfer. The phi1 term
is held to sqrt(kT (Cs + Cr))/Cs within 20% (row ``noise_ktc``). Each
drawn block is also signed off alone by its own configuration (section 7).

The conversion rows hold for the bench's column load: a native source
follower biased by a 20 uA current source, driving 2 pF and 1 kOhm in four
sections. Its recovery from the kick of Cs sets the largest analog error,
0.56 to 1.14% of full scale left at the end of phi1 (row ``col_settle``),
which the conversion runs print as an analog error of 0.25 to 0.54 count
over the mismatch samples; a heavier column or a weaker follower leaves
more.

Integrator settling is held on two steps. The rising step of a Vr (COL at
VREFP, b = 0) is the OTA's, 35.2 to 37.9 ns (row ``settling``). The
smallest falling step (COL 1.05 V, b = 1) is that of the DAC's PMOS to
VREFP, which takes Cr's bottom plate up by a Vr while the OTA hardly
moves: 22.0, 25.6 and 23.0 ns at tt, ss and ff, and 25.5 ns at ss, 1.98 V,
-20 C, where the switch has the least drive over its threshold (rows
``settling_dac`` and ``settling_dac_crossed``). The falling step of a Vr
is not yet held (section 10).

.. table from doc/tables.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, typical
     - at most 1
     - 0
     - count
     - tt
     - 0
     - 0
     - met on the schematic
   * - 64+64-cycle CDS conversion of DC inputs, worst \|count - ideal\|, every corner with mismatch
     - at most 2
     - 0
     - count
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - 64+64-cycle CDS conversion at a 20 MHz modulator clock, typical
     - at most 2
     - 2
     - count
     - tt fclk=20000000.0
     - 2
     - 2
     - met on the schematic (stretch)
   * - residual offset after CDS, no trim, reported
     - no limit
     - 793.94
     - uV
     - tt
     - 793.94
     - 793.94
     - measured on the schematic (stretch)
   * - channel power at 10 MHz, every block and all the logic as transistors
     - at most 500
     - 345.54
     - uW
     - tt
     - 345.54
     - 345.54
     - met on the schematic
   * - integrator settling to 0.1% of its largest step
     - at most 40
     - 37.874
     - ns
     - tt
     - 35.21
     - 37.874
     - met on the schematic
   * - OTA DC gain, least over the integrator output swing
     - at least 66
     - 66.158
     - dB
     - ff
     - 66.158
     - 69.09
     - met on the schematic
   * - OTA phase margin in the integrating configuration
     - at least 60
     - 61.055
     - deg
     - ff
     - 61.055
     - 72.341
     - met on the schematic
   * - input-referred noise per 64+64-cycle conversion, estimate from .noise, pixel excluded
     - at most 60
     - 56.214
     - uV
     - ff temp=85
     - 50.719
     - 56.214
     - met on the schematic
   * - constant-gm bias start-up from a 1 us supply ramp to 90% of its current
     - at most 5
     - 0.94851
     - us
     - ss
     - 0.75849
     - 0.94851
     - met on the schematic
   * - model INL over the 10-bit, 1024+1024-cycle conversion
     - at most 1
     - 0.3375
     - LSB
     - ff
     - 0.0632
     - 0.3375
     - met on the schematic
   * - model against transistors on the 64+64-cycle conversion, worst \|difference\|
     - at most 1
     - 1
     - count
     - ff
     - 0
     - 1
     - met on the schematic
   * - self-checking logic bench around the model, failed checks
     - at most 0
     - 0
     - count
     - tt
     - 0
     - 0
     - met
   * - self-checking logic bench around the model, conversions checked
     - at least 16
     - 19
     - count
     - tt
     - 19
     - 19
     - met
   * - Icarus reset test, outputs unknown after reset
     - at most 0
     - 0
     - count
     - tt
     - 0
     - 0
     - met
   * - stock OpenROAD flow, routing violations
     - at most 0
     - 0
     - count
     - tt
     - 0
     - 0
     - met
   * - worst setup slack at slow and fast corners with a 5% derate
     - at least 0
     - 0.3495
     - ns
     - tt
     - 0.3495
     - 0.3495
     - met
   * - worst hold slack at slow and fast corners with a 5% derate
     - at least 0
     - 0.2477
     - ns
     - tt
     - 0.2477
     - 0.2477
     - met
   * - \|V after FLIP + V before FLIP\|, share of a Vr, worst input
     - at most 5
     - 4.982
     - %
     - ff sample 2
     - 0.39015
     - 4.982
     - met on the schematic
   * - count against the applied decisions, worst input
     - at most 0
     - 0
     - count
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - cycles times pins (CLR, RST, UP, EN, FLIP) whose level differs from the sequencer RTL's log
     - at most 0
     - 0
     - count
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - edges of DEC within 1 ns of phi2e high
     - at most 0
     - 0
     - count
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - DEC in phi2 against the comparator 10 ns after its strobe
     - at most 0
     - 0
     - count
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - least OUT at the end of an enabled phi2
     - at least 0.475
     - 0.47439
     - V
     - ff sample 3
     - 0.47439
     - 0.49013
     - missed on the schematic
   * - greatest OUT at the end of an enabled phi2
     - at most 0.925
     - 0.90995
     - V
     - ss sample 1
     - 0.89367
     - 0.90995
     - met on the schematic
   * - least unloaded column level of the inputs
     - at least 0.25
     - 0.25
     - V
     - tt sample 1
     - 0.25
     - 0.25
     - met on the schematic
   * - greatest unloaded column level of the inputs
     - at most 1.05
     - 1.05
     - V
     - tt sample 1
     - 1.05
     - 1.05
     - met on the schematic
   * - phi1 top-plate charge noise over sqrt(kT(Cs + Cr))/Cs, drawn capacitors
     - at least 0.8, at most 1.2
     - 0.85617
     - ratio
     - ss temp=85
     - 0.85617
     - 0.97669
     - met on the schematic
   * - \|COL at phi1e fall - COL at the cycle's start\|, share of 0.8 V, worst sample
     - at most 0.05
     - 1.1385
     - %
     - ss sample 1
     - 0.5557
     - 1.1385
     - missed on the schematic
   * - comparator decision on 1 mV after the strobe
     - at most 5
     - 2.8786
     - ns
     - ss
     - 0.828
     - 2.8786
     - met on the schematic
   * - wrong comparator decisions on +-1 mV at three common modes
     - at most 0
     - 0
     - count
     - tt
     - 0
     - 0
     - met on the schematic
   * - least non-overlap gap between phi1 and phi2
     - at least 1
     - 1.196
     - ns
     - ff sample 2
     - 1.196
     - 2.238
     - met on the schematic
   * - greatest non-overlap gap between phi1 and phi2
     - at most 3
     - 2.37
     - ns
     - ss sample 3
     - 1.224
     - 2.37
     - met on the schematic
   * - transistor counter just before the first EN fall, 64 decisions high
     - at least 64, at most 64
     - 64
     - count
     - tt sample 1
     - 64
     - 64
     - met on the schematic
   * - transistor counter after the first inversion, end of the gap
     - at least -65, at most -65
     - -65
     - count
     - tt sample 1
     - -65
     - -65
     - met on the schematic
   * - transistor counter after the second inversion, 64 - 33
     - at least 31, at most 31
     - 31
     - count
     - tt sample 1
     - 31
     - 31
     - met on the schematic
   * - \|transistor count - applied decisions\|, power bench
     - at most 0
     - 0
     - count
     - tt
     - 0
     - 0
     - met on the schematic
   * - OTA DC gain, least over the integrator output swing, 1.62 V and 85 C
     - at least 66
     - 55.431
     - dB
     - ff temp=85 vdd=1.62
     - 55.431
     - 64.694
     - missed on the schematic
   * - OTA phase margin, least of the loop configurations, 1.62 V and 85 C
     - at least 60
     - 59.315
     - deg
     - ff temp=85 vdd=1.62
     - 59.315
     - 68.485
     - missed on the schematic
   * - integrator settling to 0.1% of its largest step, 1.62 V and 85 C
     - at most 40
     - 45.379
     - ns
     - ss temp=85 vdd=1.62
     - 38.202
     - 45.379
     - missed on the schematic
   * - integrator settling of the smallest falling step (b = 1, COL 1.05 V) to 0.1% of its largest step
     - at most 40
     - 25.64
     - ns
     - ss
     - 22.032
     - 25.64
     - met on the schematic
   * - integrator settling of the smallest falling step (b = 1, COL 1.05 V) to 0.1% of its largest step, 1.98 V and -20 C
     - at most 40
     - 25.464
     - ns
     - ss temp=-20 vdd=1.98
     - 25.464
     - 25.464
     - met on the schematic
   * - delay cells of the delayed enable kept in the routed netlist
     - at least 3, at most 3
     - 3
     - count
     - tt
     - 3
     - 3
     - met

.. end of table

6 Crossed corners
=================

Each block's shortest bench was run once at five of the crossings that
the specification's ranges allow, outside CI, by ``make crossed`` on the
circuits of commit 498b073 (the RC phase generator, and the comparator bench
biased by the bias block), with the OTA, comparator and capacitor array
extracted and the rest schematic, and with no mismatch except the
counter's two samples. The corners are ss at 1.62 V and 85 C (ss hot), ff
at 1.98 V and -20 C (ff cold), ff at 1.62 V and 85 C (ff low hot), and the passives
against the transistors: ss with low resistors and capacitors (ss, low RC)
and ff with high ones (ff, high RC). Noise is read at 85 C at every
crossing, as its row asks. The figures are listed below; those outside the
row's limit are marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss hot
     - ff cold
     - ff low hot
     - ss, low RC
     - ff, high RC
   * - settling, ns
     - at most 40
     - 45.6*
     - 30.1
     - 38.1
     - 23.0
     - 59.1*
   * - OTA gain, dB
     - at least 66
     - 64.7*
     - 69.5
     - 55.4*
     - 67.4
     - 67.3
   * - phase margin, deg
     - at least 60
     - 68.5
     - 67.6
     - 59.3*
     - 68.2
     - 65.8
   * - noise at 85 C, uV (estimate)
     - at most 60
     - 50.7
     - 56.2
     - 56.2
     - 56.1
     - 50.9
   * - bias start-up, us
     - at most 5
     - 0.90
     - 0.78
     - 0.89
     - 0.97
     - 0.73
   * - comparator decision, ns
     - at most 5
     - 2.09
     - 0.82
     - 1.31
     - 2.97
     - 0.81
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase gap, ns
     - 1 to 3
     - 2.16 to 2.19
     - 1.12 to 1.24
     - 1.24 to 1.35
     - 1.48 to 1.63
     - 1.97 to 2.00
   * - transistor counter, 64 / -65 / 31
     - exact
     - right
     - right
     - right
     - right
     - right

At 1.62 V and 85 C the OTA's gain falls at the top of the swing (55.4 dB
at ff and 64.7 dB at ss, at OUT = 0.925 V), where the PMOS load and its
cascode share 0.695 V, and the phase margin at ff falls to 59.3 degrees.
The gain also fails there at tt. With high resistors and capacitors at ff
the constant-gm bias gives the OTA 28% less current than at the locked ff
corner (159 against 222 uA, ``ota_gain``) while the capacitors grow, and
settling takes 59.1 ns; at ss and 85 C it takes 45.6 ns. At 85 C the
rising step also fails at tt at either supply and at ss at 1.98 V. The
settling bench steps upward only; the falling step of a Vr is slower
(section 10). The counter, comparator, phases, start-up and noise hold at
every crossing. The OTA's three crossings at 1.62 V and 85 C that the
configuration's ``at`` key reaches are now rows of it
(``ota_gain_crossed``, ``ota_loop_crossed``, ``settling_crossed``, at ss
and ff), and the CI run of commit 25aa442 read the same 55.4 dB, 59.3
degrees and 45.6 ns there, that of commit 0bb7713, with gear in the
settling deck, 45.4 ns (section 5); the passive crossing stays in ``make
crossed``. None of the five crossings above is ss at 1.98 V, where the
DAC's PMOS to VREFP has the least drive over its threshold; its smallest
falling step there is a row of the configuration too
(``settling_dac_crossed``, 25.5 ns, section 5). The misses are listed in
``signoff/pending``; the locked corners stay as they are.

7 Layout
========

The OTA, the comparator and the capacitor array are drawn, each by one
klayout.db script under ``layout/`` that places its devices with small
functions of its own (``make layout`` writes the GDS under ``build/``).
Each block is signed off alone by a configuration of kind analog, with
DRC in KLayout and Magic, LVS, and one row simulated on its extracted
netlist. The table below gives the figures of those runs.

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Wiring, fF
     - Row on the extracted block
     - Run
   * - OTA
     - 7595
     - 547
     - DC gain 67.2 dB, least of tt, ss, ff (``ota_alone``, 5 uA ideal bias)
     - ``signoff run signoff/ota.toml``, CI run of commit 25aa442
   * - comparator
     - 1293
     - 116
     - decision 2.89 ns at worst (ss), biased by the bias block; no wrong decision
     - ``signoff run signoff/comparator.toml``, CI run of commit 25aa442
   * - capacitor array
     - 8320
     - 132
     - Cr/Cs within 0.042%, Cs/Cf within 0.24% of 0.25, worst ff
     - ``signoff run signoff/intcap.toml``, CI run of commit 25aa442

The OTA's rows run in signal order, the PMOS load at the top and the
input pair at the bottom, symmetric about one axis. The input pair is
interdigitated ABBA five times with end dummies, the folding sinks in two
rows (ABBA above, BAAB below, so both fold nets run the same length), and
the load mirror ABBA with dummies. The fold nodes' diffusions are drawn at
the least contacted length. Its four MIM capacitors stand in a column at
the side. The comparator is mirror symmetric about its vertical axis, with
its preamp loads as mirrored stripes of the 0.35 um poly model. The
capacitor array is a 6 by 5 grid of 250 fF units: Cs and Cr on the
diagonals of the 4 by 3 core, point symmetric about its centre, the eight
Cf units in an H with the same centroid, and a ring of 18 dummies.

In the channel's configuration all three blocks are simulated extracted.
For the OTA and the comparator the netlist is Magic's extraction with each
device's fingers merged into one multi-finger instance (``make merged``,
``ourcolsd/fingers.py``), which ``signoff`` matches against the schematic;
Magic writes one MOS a finger, and the 192 instances doubled a
conversion's CPU time against 59 merged ones.

.. image:: ota_layout.png

.. image:: comparator_layout.png

.. image:: intcap_layout.png

8 Model, sequencer and flow
===========================

8.1 Real-number model
---------------------

The model (``model/channel_model.sv``) is the analog part of one column,
switch network, integrator with its OTA and comparator, as real numbers
beside the column logic RTL. It follows the recursion of section 2: each
enabled phi2 adds a (x - (Cr/Cs) b Vr) plus the per-cycle offset to
V = OUT - VG, the OTA's finite gain enters as leakage with the gain read
over OUT, each direction slews and then settles exponentially over the
phi2 time actually simulated, OUT clips at the OTA's limits, FLIP turns V
into -V, RST sets V to 0, and the comparator strobes OUT against VCM at the
start of phi1. The ``model`` bench first simulates the blocks at the corner
(OTA gain over 0.46 to 0.94 V, offset and clip; Cs, Cr and Cf from plate
currents of the extracted array; a rising and a falling phi2 step of a Vr
with the switches, comparator load and phase generator), then runs the
model with the column logic over the 10-bit conversion (1024+1024 cycles,
210 inputs in 21 clusters across 0 to 0.8 V, an eighth of an LSB apart)
and reads the INL against the endpoint line through the end transitions.
The parameters and the INL below come from the model bench of the
sign-off run of section 5 (commit 2666126), on the OTA, comparator and
array extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - a = Cs/Cf
     - 0.24949
     - 0.24955
     - 0.24941
   * - Cr/Cs
     - 0.99963
     - 0.99967
     - 0.99958
   * - OTA gain at VCM, least over 0.46 to 0.94 V (dB)
     - 71.8, 68.7
     - 69.3, 67.5
     - 71.4, 65.2
   * - per-cycle offset (mV)
     - -3.0
     - -2.0
     - -3.6
   * - settling of a Vr step, rising and falling (ns)
     - 38.4, 42.1
     - 37.7, 47.7
     - 35.1, 51.2
   * - INL, endpoint line (LSB)
     - 0.088
     - 0.063
     - 0.338
   * - INL, best-fit line (LSB)
     - 0.075
     - 0.054
     - 0.210

With ideal parameters the same grid reads 0.093 LSB against the endpoint
line, so tt and ss sit at the grid's resolution; at ff the slow falling
step (section 10) shows. The per-cycle offset, mostly switch charge (the
OTA's own offset is about 0.2 mV), stays well inside the 12.5 mV at which
a sample 50 mV inside a reference overloads the loop. The model's flip is
exact and its comparator has no offset: a constant flip error or threshold
shifts the count by a constant and leaves the INL.

The ``agreement`` bench takes the same parameters and compares the model
with the transistor conversion (counter replayed, sequencer levels from
its RTL) on three 64+64 inputs at reset 1.05 V: signal 1.05 V, where the
count is the flipped residue alone and a flip error moves it first; 0.85 V;
and 0.25 V, the window's end, where a gain error shows most. The counts
below come from the same sign-off run (commit 2666126).

.. list-table::
   :header-rows: 1

   * - Signal level
     - tt, model / transistors
     - ss
     - ff
   * - 1.05 V
     - 0 / 0
     - 0 / 0
     - 0 / 1
   * - 0.85 V
     - 14 / 14
     - 14 / 14
     - 14 / 14
   * - 0.25 V
     - 56 / 56
     - 56 / 56
     - 56 / 56

At ff the transistor residue of the equal-level input crossed a decision
edge that the model's exact flip does not reach (the flip leaves 7.1% of a
Vr there, section 10). At 0.25 V the transistors' final residue sits 0.31,
0.45 and 0.36 of a step above the model's at tt, ss and ff: the DAC step
against the sample is 0.5 to 0.9% larger in the transient than the
capacitor ratio says, of the size of the column's settling error at the
end of phi1 (row ``col_settle``), which the model does not carry.

8.2 Sequencer and logic
-----------------------

The sequencer (section 2) is behavioural RTL with a single clock, CLK,
and an asynchronous RESET_B. The logic bench (``tb/logic_tb.sv``) runs the
sequencer, the phase generator's logic view and the column logic around
the model with ideal parameters, checks every cycle's seven outputs against
the sequence of section 2 (8336 checks), each count against the ideal count
and against the decisions the DAC applied, and counts unknown levels as
failures: 19 conversions (N = 64 and 1024, both ends of the window, inputs
beyond both references, negative differences, back-to-back conversions and
waits in DONE), 0 failures. The reset test reads 22 outputs of the column
logic and the sequencer after reset, none unknown (CI run of commit
25aa442).

8.3 Flow
--------

``flow/run.sh`` takes the column logic and the sequencer through the kit's
stock OpenROAD flow (sky130hd) at the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries with a 5% derate, at a 50 ns modulator
clock; the ripple counter's stage clocks are declared as generated clocks,
and the three delay cells of the counter's delayed enable are kept and
counted in the routed netlist. The slacks below come from the ``flow``
bench of the CI run of commit 25aa442.

.. list-table::
   :header-rows: 1

   * - Design
     - Setup, slow / fast (ns)
     - Hold, slow / fast (ns)
     - Routing violations
   * - column logic
     - 15.54 / 17.30
     - 0.44 / 0.25
     - 0
   * - sequencer
     - 0.35 / 2.18
     - 0.87 / 0.26
     - 0

The sequencer's outputs reach its pins within 3 ns of the CLK edge; the
column logic takes EN and CLR up to 5 ns into phi1, which starts 2d after
CLK, so the array's wiring keeps at least 4 ns. Its 0.35 ns of setup margin
is the slow corner's set flop and the output buffer that the flow adds.

8.4 Planted faults
------------------

Each planted fault is a patch, applied by the sign-off to a copy of the
project, whose first lines say it is a deliberate test bug. The four below
were caught in the CI run of commit 25aa442, and the three of the
channel's configuration again in the sign-off run of section 5, with the
DAC's switch in its present form (model INL 2.16 LSB at ss with the fault).

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - bias_mirror_width
     - the bias block's OTA output takes one finger's width as its total,
       so the OTA runs on half its current
     - ``settling``
   * - intcap_map_miscount
     - one Cr unit of the capacitor array's map written as a dummy
     - LVS of the array (``signoff/intcap.toml``)
   * - flip_pulse
     - FLIP sent as a one-cycle pulse by the sequencer
     - the logic bench (``logic_failures``)
   * - dac_switch_width
     - the DAC's PMOS switch to VREFP at a tenth of its width
     - the model's INL (``model_inl``), through its settling parameter

9 Plots
=======

The plot below shows the residue V = OUT - VG at the end of each cycle and
the counter value through the third input of the conversion bench (reset
1.05 V, signal 0.65 V) at tt. The residue changes sign at the flip in cycle
66, and the count is inverted at each EN fall. It was made by
``doc/plots.py`` from the tt run of the conversion bench in the sign-off
run of section 5 (commit 2666126), with the OTA, comparator and
capacitor array extracted, the other blocks schematic, the sequencer's
levels from its RTL and the counter replayed on its gate-level netlist;
that input counted 28 against an ideal of 28, with an analog error of
-0.17 count.

.. image:: conversion.png

The plot below shows the model's transfer and its INL against the endpoint
line over the 10-bit conversion at tt, ss and ff, each corner with the
parameters of its own block runs (section 8.1). It was made by
``doc/model_plots.py`` from the model bench of the same run, with the
OTA, comparator and array extracted. The steps of about 0.06 LSB follow
the INL grid's clusters; the slow falling step at ff bends the curve by
up to 0.34 LSB.

.. image:: model.png

10 Open items
=============

Rows not met and parts not built are listed in ``signoff/pending`` with
their reasons; the main ones are summarised here.

The channel converts every input to its ideal count at tt, ss and ff with
three mismatch samples each, with the OTA, the comparator and the
capacitor array extracted; the counter equals the applied decisions and
the channel's pins carry the sequencer RTL's levels in every run (sign-off
run of section 5, commit 2666126). The column's settling error at the end
of phi1 is 0.56 to 1.14% of full scale against the plan's 0.05%, a gain
error of the same size, since the bench column (2 pF and 1 kOhm in four
sections, a 20 uA native follower) recovers from the kick of Cs with about
22 ns (design failures, note 2.9); it leaves an analog error of up to
0.54 count at full scale. OUT's lowest level at the end of an enabled phi2
reached 0.4744 V at ff sample 3 against the 0.475 V over which the OTA's
gain is held: in that sample the comparator's mismatch puts its trip point
10 to 12 mV below VCM at every corner, where the swing allows at most
8.9 mV at ff (design failures, note 2.17). The flip leaves at most 4.98%
of a Vr (ff sample 2) against 5%, but 4.0 to 6.5% at ff in a second draw
of three samples (design failures, note 2.17), and 7.1% in the agreement
bench's transistor run at ff, whose residue before the flip is larger,
read by the conversion bench's measurement. The comparator's late decision
on an OUT within a few millivolts of VCM, which the check at 10 ns read
once at ss and once in the typical run before, was seen in none of the
eleven conversion runs of section 5.

The OTA meets its rows only as the benches now show it. Its falling step
of a Vr settles in 42 to 52 ns at tt, ss and ff (the model bench of
section 8.1 reads 42.1, 47.7 and 51.2 ns); its gain over the swing plus
15 mV falls to 65.2 dB at ff; with HOLD floating its loop has 44 to 48
degrees; and at 1.62 V and 85 C the gain falls at the top of the swing,
the loop has 59.3 degrees at ff and settling takes 45.4 ns at ss (rows of
the configuration, sections 5 and 6). The gain also fails there at tt. At
85 C the rising step also fails at tt at either supply and at ss at
1.98 V. A second cut of the OTA on the schematic met settling both ways at
tt and ff and at the 1.62 V, 85 C crossings, but took 49.6 ns falling at
ss and missed the gain and the floating hold's margin; with the
constant-gm bias the phi2 loop's crossing spreads from 0.71 to 1.19 times
its typical value over the corners, and settling at ss and 60 degrees with
HOLD floating at tt and ff hold together only with 40 to 55% more OTA
current, about 600 uW for the channel against 500 (design failures, note
2.13). A threshold-referenced bias narrowed that spread to 1.40 but moved
its slow end to 85 C. Switching two thirds of the tail and sink current on
only while the top plates are on VG gave 62.2 to 75.5 degrees in phi2 and
73.8 to 85.7 in the other three configurations at every point, with the
phi2 crossing at 43.5 MHz at ss and about 196 uA of OTA current over a
cycle at tt against 215; but each switching kicks the sink bias line by
about 45 mV at ff, which recovers over some 200 ns, so the settling bench
read 78 to 135 ns (design failures, note 2.15; schematic, copies of the
loop, gain and two-way settling decks). With the switched sinks on a gate
line of their own, charge-cancelling dummies on both lines and the
output-side cascode longer, a cut met the locked settling, gain and loop
limits at the six points on those copies (settling 38.3 ns, gain 66.25 dB
and phi2 margin 60.6 degrees at the worst), with thin margins and still
65.2 dB at ff over the swing plus 15 mV; it is not yet checked over
mismatch or drawn. The OTA stays as drawn, and the two-way benches wait
for a cut that meets them.

On the machine of the earlier runs a conversion costs more than the 90 s
of one core budgeted (130.3 s alone) and the whole CI more than its 200
CPU-minutes (217.8 in the run of commit 0bb7713). On the machine of
section 5, about 2.5 times faster, a conversion cost 51 to 59 s and the
whole ``.ci/run`` of commit 9cd60ce 92.0 CPU-minutes. The per-column logic
is 502 transistors against a budget of 400.
