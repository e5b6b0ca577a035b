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

The cycle order of one conversion is given below. The sequencer levels
change about 2 ns after the rising CLK edge.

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
     - 0.20 to 1.10 V
     - column line
   * - VREFP, VREFN
     - reference
     - 1.10 V, 0.20 V
     - DAC references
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
     - lvt input TG, NMOS to VREFN and VG, PMOS to VREFP, Cf flip and reset
       TGs, 1.25 pF hold load on OUT outside phi2, local drivers
     - 58 MOS, 5 MIM units
   * - capacitors
     - spice/intcap.sp
     - Cs 2, Cr 2, Cf 8 units of 250 fF, 4 dummies
     - 16 MIM units
   * - OTA
     - spice/ota.sp
     - folded cascode, lvt PMOS input pair with cascodes, gain-boosted PMOS
       output cascode
     - 24 MOS
   * - bias
     - spice/bias.sp
     - constant-gm with res_high_po, start-up, two 5 uA outputs
     - 9 MOS, 1 resistor
   * - comparator
     - spice/comparator.sp
     - resistor-loaded preamp, PMOS StrongARM, NAND SR latch
     - 29 MOS, 2 resistors
   * - column logic
     - rtl/column_logic.sv
     - decision latch, DAC select, 12-bit ripple counter with bit inversion
     - 502 MOS as kit cells
   * - phase generator
     - rtl/phase_gen.sv
     - phi1, phi1e, phi2, phi2e, strobe from CLK by kit delay cells
     - 116 MOS as kit cells

5 Characteristics
=================

The figures below come from the schematic with junction areas and estimated
wire loads, in one run: ``signoff run signoff/ourcolsd.toml`` inside
``.ci/run`` on a clean clone of commit 9292d79. Corners: tt 1.8 V 27 C; ss 1.62 V -20 C
with high resistors and capacitors; ff 1.98 V 85 C with low ones; "3
samples" means a fixed-seed mismatch run at each corner. Noise is an estimate
from ``.noise``: each phase's network is held static and its noise
integrated, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - tt
     - Unit
     - Status
   * - 64+64 conversion, worst abs(count - ideal), tt
     - at most 1
     - 64
     - tt
     - 64
     - count
     - missed
   * - the same, tt ss ff, 3 samples each
     - at most 2
     - 158
     - ff sample 1
     - 
     - count
     - missed
   * - the same at 20 MHz, tt (stretch)
     - at most 2
     - 2
     - tt fclk=20000000.0
     - 2
     - count
     - met (stretch)
   * - residual offset after CDS, tt
     - reported
     - -8.993e+05
     - tt
     - -8.993e+05
     - uV
     - reported
   * - channel power, logic included, tt, 10 MHz
     - at most 500
     - 253.5
     - tt
     - 253.5
     - uW
     - met
   * - integrator settling to 0.1% of a Vr
     - at most 40
     - 56.77
     - ss
     - 32
     - ns
     - missed
   * - OTA DC gain, least over 0.475 to 0.925 V
     - at least 66
     - 67.1
     - ff
     - 71.73
     - dB
     - met
   * - phase margin, least of phi2, hold, reset
     - at least 60
     - 63.1
     - ff
     - 68.55
     - deg
     - met
   * - input noise a conversion, 85 C, .noise estimate
     - at most 60
     - 91.25
     - ff temp=85
     - 84.75
     - uV
     - missed
   * - bias start-up to 90%
     - at most 5
     - 0.9486
     - ss
     - 0.8194
     - us
     - met
   * - unknown outputs after reset (Icarus)
     - at most 0
     - 0
     - tt
     - 0
     - count
     - met
   * - flip error, share of a Vr, 3 samples
     - at most 5
     - 7.253
     - ff sample 3
     - 
     - %
     - missed
   * - least OUT at the end of phi2, 3 samples
     - at least 0.475
     - 0.4051
     - ff sample 1
     - 
     - V
     - missed
   * - greatest OUT at the end of phi2, 3 samples
     - at most 0.925
     - 1.128
     - ss sample 2
     - 
     - V
     - missed
   * - least unloaded column level
     - at least 0.20
     - 0.25
     - tt sample 1
     - 
     - V
     - met
   * - greatest unloaded column level
     - at most 1.10
     - 1.055
     - tt sample 1
     - 
     - V
     - met
   * - comparator decision on 1 mV
     - at most 5
     - 1.986
     - ss
     - 0.609
     - ns
     - met
   * - wrong comparator decisions
     - at most 0
     - 0
     - tt
     - 0
     - count
     - met
   * - least phi1-phi2 gap
     - at least 1
     - 1.132
     - ff
     - 1.463
     - ns
     - met
   * - greatest phi1-phi2 gap
     - at most 3
     - 2.688
     - ss
     - 1.565
     - ns
     - met
   * - count of the synthesised logic, 8+8 cycles
     - -3
     - -3
     - tt
     - -3
     - count
     - met

6 Plots
=======

The plot below shows the residue V = OUT - VG at the end of each cycle and
the counter value through the third input of the conversion bench (reset
1.055 V, signal 0.65 V) at tt. The residue changes sign at the flip in cycle
66, and the count is inverted at each EN fall. It was made by
``doc/plots.py`` from the tt run of the conversion bench in the same
sign-off run, on the schematic; that input counted 28 against an ideal of
29.

.. image:: conversion.png

7 Open items
============

Rows not met and parts not built are listed in ``signoff/pending`` with
their reasons; the main ones are summarised here.

The first cut converts, but its counter is not yet reliable in the
conversion bench: in the sign-off run one tt conversion lost a bit and
some corner samples miscounted (design failures, note 3.5), so the row at
typical is open as well as the row over corners. The hold load that gives
the OTA its margin in phi1 hold and reset kicks OUT just before the
strobe, so OUT leaves the 0.475 to 0.925 V swing (note 2.5). Settling at ss
(note 2.7), the noise estimate (note 2.8) and the flip error over corners
are missed. The per-column logic is 502 transistors against a budget of
400, and a conversion takes 369 s of one core at tt against 150 s. The
real-number model, the global sequencer, the OpenROAD flow and the layouts
of the OTA, comparator and capacitor array are not built yet.
