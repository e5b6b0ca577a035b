=================================
ourcolsd design review findings
=================================

.. ---------------------------------------------------------------------------
.. design_review.rst  --  findings against the plan, and their cover
.. ---------------------------------------------------------------------------

1 Findings on the plan
======================

The plan, and later the first channel, were reviewed against the
specification by working concrete cases at the limits. The tables below
keep each fault that was shown, its severity, the fix now in the design,
and the test or run that covers it. Results are kept in section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1.8 V follower with its body grounded cannot reach a 1.25 V reset
       level, and at ss the 0.6 and 0.8 V inputs fell below VREFN, so the
       count saturated.
     - serious
     - Column window 0.25 to 1.05 V (R32), VREFN 0.20 V, VREFP 1.10 V,
       reset level 1.05 V. Bench pixel of 3.3 V devices with a native follower on a
       3.3 V rail; FD drive from a replica servo at each corner.
     - conversion bench, rows ``col_min`` and ``col_max`` on the unloaded
       replica levels at every corner.
   * - R2
     - The first signal phi2 used the last reset decision, taken before the
       flip, and drove OUT to 0.39 V, outside the swing, for 6 to 7 cycles.
     - serious
     - The comparator strobes every cycle, gap included; FLIP acts in the
       first gap cycle, so the first signal phi2 feeds back a decision on
       the flipped residue.
     - conversion bench, rows ``out_min`` and ``out_max``: OUT at the end of
       every enabled phi2 within 0.475 to 0.925 V.
   * - R3
     - The counter added each new strobe while the DAC applied the previous
       one: 2 counts at a zero input, dependent on offsets and the last
       conversion.
     - serious
     - CLR clears the decision register; the count pulse is phi2 & EN & DEC,
       the very decision that drives Cr.
     - logic benches ``make tb`` (count equals the applied sum); conversion
       bench at a zero input; reset test.
   * - R4
     - The residual offset read as count plus residue; by the identity it
       is count minus residue.
     - moderate
     - Offset = (D - V_S/(a Vr)) Vr/N at a zero input, V_S = OUT - VG.
     - ``tests/test_ideal.py``: +5 mV and -5 mV known offsets, both signs,
       and a check that count plus residue is wrong.
   * - R5
     - Phase margin was planned in phi2 only; phi1 hold and reset had 37 to
       51 degrees.
     - serious
     - ``ota_loop`` reports the least margin over phi2, phi1 hold and reset,
       each with the real switches.
     - ``ota_loop`` bench, three configurations, every corner.
   * - R6
     - A 12-bit counter of D flip-flops and the phase logic made about 890
       transistors and 185 s a conversion.
     - serious
     - Ripple counter of toggle flip-flops with bit inversion at each EN
       fall; CPU time recorded per conversion.
     - conversion bench figure ``cpu_s_per_conversion``; logic transistor
       count printed by ``make logic``.
   * - R7
     - 150 MHz into 0.8 pF at 110 uA needs gm/Id 27 and an input pair whose
       Cgs wrecks beta.
     - moderate
     - OTA sized from the settling row: beta fu at least 45 MHz, gm/Id 15 to
       18, at most 120 uA.
     - ``settling`` and ``ota_loop`` benches.
   * - R8
     - Kit delay cells spread 2.7 to 1 between ss and ff, so a 1.5 to 3 ns
       gap at every corner cannot be built.
     - moderate
     - Gap d of 1 ns at ff and up to 2.7 ns at ss; phase lengths budgeted
       on it.
     - ``settling`` bench prints ``gap_ns``; ``logic_check`` prints the gap.
   * - R9
     - The noise total came to 51 to 60 uV at ff and 85 C with 0.4 pF
       capacitors.
     - moderate
     - Cs = Cr = 0.5 pF, Cf = 2 pF.
     - ``noise`` bench at 85 C, every corner.
   * - R10
     - 0.46 count was charged to a DC column loading that does not exist;
       the true error is the kick left at the end of phi1.
     - moderate
     - Budget line replaced by the kick residue.
     - conversion bench: ideal count from the unloaded replica levels.
   * - S1
     - With reset 1.05 V the five inputs give the same counts whether the
       flip works, loses the residue or is missing, so a dead flip passes.
       At reset 1.055 V and signal 0.65 V a working flip gives 29 and no
       flip 27.
     - serious
     - The bench reads V before and after FLIP and the row ``flip_error``
       holds ``|V after + V before|`` within 5% of a Vr; a dead flip also
       shows as -8/9 count of analog error at every input. The third input
       first sat at reset 1.055 V so that a dead flip moved its count,
       which put it outside the column window (R32); it is now 1.05 V.
     - conversion bench, rows ``flip_error``; ``analog_error_counts``;
       ``tests/test_ideal.py``.
   * - S2
     - FLIP read as a pulse by the sequencer and as a level by the switches
       would swap the plates back in the second gap cycle.
     - serious
     - FLIP is a level, high from the first gap cycle until the next RST;
       the switch network takes it as a level through a break-before-make
       pair. The bench drives it so.
     - conversion bench with the sequencer RTL's levels, row
       ``sequence_mismatches``; logic bench; fault ``flip_pulse``.

2 Findings on the first channel
===============================

The first channel was read against the specification and the plan, with
new runs of the conversion, noise and counter at tt. The table below keeps
its findings (R11 to R17), those on the changed plan (R18 to R22) and one
found in this design (P1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The transistor counter miscounted through the simulator: settled
       logic nets rang under trapezoidal integration, and a 0.5 ns step
       limit did not cure it (zero input -64 at tt, double toggles at ff
       sample 1).
     - serious
     - Every deck that holds kit logic integrates by gear (or
       ``trtol=1``). The conversion bench prints the counter's error
       against the applied decisions.
     - row ``counter_error`` (conversion, every corner and sample);
       ``logic_check`` with long carries at every corner and sample;
       ``power`` row ``power_counter``; the all-transistor conversion at
       ff sample 1 (``make conversion-transistors``).
   * - R12
     - A 64+64 conversion cost 369 s of one core against 150 s; CI took
       3400 s of its 7200 s.
     - serious
     - The conversion bench replays the synthesised counter netlist in
       Icarus on the run's count, enable and clear lines; gear with
       ``chgtol=1e-13``; the transistor counter is held elsewhere.
     - ``cpu_s_per_conversion`` of every conversion run; ``.ci/run``
       prints its CPU total.
   * - R13
     - The hold load kicks OUT just before the strobe, so OUT walks to
       0.405 V (ff) and 1.128 V (ss).
     - serious
     - The comparator gives DONE; the hold load is grounded only after
       it, and floats again in the next enabled phi2e.
     - rows ``out_min`` and ``out_max``.
   * - R14
     - Noise 85 uV at tt, 74 at ss, 91 at ff against 60; the phi2 term
       read the voltage across Cf instead of the top-plate charge.
     - serious
     - Estimate by the top-plate charge in both phases, held to kT/C in
       phi1; OTA current raised; a 1 pF filter on the OTA's bias input
       takes out the bias generator's noise. Cs stays 0.5 pF.
     - ``noise`` row at every corner.
   * - R15
     - Settling 56.8 ns at ss with a 10 ns tail on VG.
     - moderate
     - Booster removed, gain from device lengths; cascode bias lines
       bypassed; lvt top-plate and Cf switches on VG.
     - ``settling`` row.
   * - R16
     - The flip leaves 3.5 to 7.3% of a Vr against the design's 5%.
     - moderate
     - Plate parasitics and switch charge balanced (open).
     - row ``flip_error``.
   * - R17
     - Documents named people, an offset from a count with a lost bit,
       and the step limit as a cure.
     - minor
     - Wording names no people; the offset is printed only where the
       counter check passes; notes 1.3 and 3.5 corrected.
     - read with each change of the documents.
   * - R18
     - The CPU caps summed to 240 CPU-minutes against 200.
     - serious
     - Caps re-derived: 100 s a conversion, 160 CPU-minutes aimed.
     - ``.ci/run`` prints its CPU total.
   * - R19
     - ``logic_check`` with long carries at 10 MHz would cost about 100
       CPU-minutes over its runs.
     - serious
     - Long-carry pattern at a 40 MHz clock; no counter in the settling
       deck.
     - the CPU of each ``logic_check`` run.
   * - R20
     - Power at the capacitor scale that noise needs was never computed.
     - moderate
     - Power measured at both capacitor scales with the new OTA.
     - ``power`` row; ``noise`` row.
   * - R21
     - Flicker noise reaches the count through the CDS transfer more
       strongly than 2/N weighs it.
     - moderate
     - Flicker part of the phi2 term weighted by the transfer; the
       broadband part keeps 2/N.
     - ``noise`` bench.
   * - R22
     - Nothing in CI showed the integration setting on the transistor
       counter inside the channel.
     - moderate
     - The ``power`` bench runs every block and all the logic as
       transistors and prints the counter's error.
     - row ``power_counter``; the recorded all-transistor run.
   * - P1
     - Found in this design: the plan's column time constant of about 5 ns
       does not hold for the bench pixel (native follower at 20 uA, 2 pF
       line); about 22 ns was measured. The column error left at the end
       of phi1 is a gain error: 0.5 to 1.0% of full scale at Cs = 0.5 pF,
       1.6% at 1 pF, where the 20 MHz conversion missed by 5 counts.
     - serious
     - Cs stays at 0.5 pF for now (open); a column that settles 1 pF, for
       example a buffer that precharges Cs early in phi1.
     - row ``col_settle`` at every corner and sample; ``conv_20mhz``.

3 Findings on the drawn core
============================

The channel with the OTA, comparator and capacitor array drawn and
extracted (commit da96488) was read against the specification and the
plan, each fault shown by a run at one corner; the changed plan was read
again. The table below keeps those findings (R23 to R29) and the ones on
the changed plan (R30 to R33), and one found later on the
supply range (R34).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The settling bench stepped one way only. The falling step of the
       same size (COL at VREFN, decision 1) took 42.3 ns at tt, 47.8 at ss
       and 50.6 at ff against 40: the whole tail enters one fold node, its
       cascode cuts off and the PMOS load turns off.
     - serious
     - Settling bench stepping both ways from V = 0 and printing the
       worse; the OTA's branches planned so that none cuts off (open).
     - ``settling`` at every corner, both directions.
   * - R24
     - The OTA gain held 66 dB only at the locked corners and only over
       exactly 0.475 to 0.925 V: 55.4 dB at ff, 1.62 V, 85 C and 64.7 dB
       at ss, 85 C at the top of the swing.
     - serious
     - Gain read over the swing plus 15 mV at the locked corners and at
       both crossings, kept as rows; output headroom re-planned (open).
     - ``ota_gain`` and its crossing rows.
   * - R25
     - With HOLD floating between the fall of phi2e and DONE the loop has
       48.2 deg at tt and 44.2 at ff, a configuration ``ota_loop`` did not
       check.
     - moderate
     - A fourth loop configuration, 60 deg in each (open).
     - ``ota_loop``, least of four.
   * - R26
     - An XSPICE bridge for the sequencer would more than double the
       conversion's time points.
     - serious
     - The sequencer's levels come as PWL from an Icarus run of its RTL
       before the transient, checked at the channel's pins after it.
     - the sequencer's pin check, when built.
   * - R27
     - The count rows cannot show margin: an offset of 0.06 count moved
       the zero input across a decision edge at tt.
     - moderate
     - The conversion bench prints the analog error in counts,
       D - N (x_R - x_S)/Vr - V_S/(a Vr), for each input and its worst.
     - ``analog_error_counts`` at every corner; ``tests/test_ideal.py``
       and ``tests/test_conversion.py``.
   * - R28
     - The stock flow removes buffers, so delay cells that set a pulse
       width could be stripped without STA objecting.
     - moderate
     - Delay cells kept (dont_touch) and counted in the routed netlist.
     - the flow bench, when built.
   * - R29
     - The comparator bench fed the preamp an ideal 5 uA; the bias block
       gives 6.5 uA at ff and less at ss.
     - minor
     - The comparator bench takes its bias from the bias block.
     - ``comparator_delay`` and ``comparator_errors`` at every corner.
   * - R30
     - Scaling every OTA branch to put the sinks above the tail took the
       OTA to about 247 uA and cost 6 dB of gain.
     - serious
     - Branch currents planned from measured figures inside 500 uW (open).
     - ``power``, ``ota_gain``, ``settling``.
   * - R31
     - The CPU caps summed to 200 only by rounding; a chain of forty inv_1
       saved only 6% of a conversion.
     - serious
     - The phase generator's delay is one RC ramp into one inverter a
       stage (``spice/phase_delay.sp``), with its gap rows at every
       corner and sample.
     - ``cpu_s_per_conversion`` of every conversion run; the CI CPU total;
       ``phase_gap`` and ``phase_gap_max``.
   * - R32
     - A column window ending on the references puts the loop on its
       overload edges, where a per-cycle offset no longer cancels.
     - serious
     - Window 0.25 to 1.05 V; the conversion inputs reach both ends.
     - rows ``col_min`` and ``col_max`` at 0.25 and 1.05 V.
   * - R33
     - The accuracy budget allowed 0.05% of column error while 0.55 to
       1.08% was measured.
     - moderate
     - Budget redone with the measured kick; the datasheet states the
       column load; ``col_settle`` stays open.
     - ``col_settle`` and ``analog_error_counts`` at every corner.
   * - R34
     - Smallest falling step 45 ns at ss, 62 ns at ss, 1.98 V, -20 C: the
       DAC's PMOS to VREFP, body on VDDA, barely on.
     - serious
     - lvt PMOS, body on VREFP.
     - ``settling_dac`` rows: 25.6 ns worst (run of 2666126, extracted
       core).

4 Results
=========

The results below are from the sign-off run inside ``.ci/run`` on a clean
clone of commit 49160e0 (schematic) and from ``make test`` in the same run,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - Result
   * - R1
     - Unloaded replica levels 0.25 to 1.05 V at tt, ss and ff in every
       mismatch sample, the ends of the 0.25 to 1.05 V window: ``col_min``
       and ``col_max`` met (CI run of commit 498b073).
   * - R2
     - OUT at the end of the enabled phi2s spans 0.4766 V (ss sample 2) to
       0.9057 V with the drawn blocks extracted (CI run of commit
       313b57a): ``out_min`` and ``out_max`` met. The first signal phi2
       stays in the swing.
   * - R3
     - ``make test``: 405455 checks of count against applied decisions with 0
       failures, reset test 0 unknown outputs. The conversion bench's
       counter equals the applied decisions in every run (``counter_error``
       0), and the zero input counts 0 at tt.
   * - R4
     - ``tests/test_ideal.py`` passes with +5, -5, +0.3 and -0.3 mV.
   * - R5
     - Least phase margin over phi2, hold and reset 61.06 deg at ff, up
       to 72.3 deg over the corners (``ota_loop``, OTA extracted, CI run of
       commit 313b57a): met.
   * - R6
     - 180 to 217 s of one core a 64+64 conversion in the CI run of commit
       498b073, on a machine that ran the unchanged ``logic_check`` 1.85
       times slower than the earlier one,
       against 90 s on an idle machine (open; 141.6 to 200.8 s in three
       runs of one conversion on that machine idle); column logic 502 transistors against 400
       (open); the whole ``.ci/run`` of commit 498b073 took 4160 s and
       256.9 CPU-minutes (open, see R31).
   * - R7
     - Settling 35.3 to 38.2 ns over tt, ss and ff against 40, OTA
       extracted (CI run of commit 313b57a): met.
   * - R8
     - Gap 1.19 ns at ff to 2.33 ns at ss inside the channel, three
       mismatch samples at each corner (``phases``, CI run of commit
       498b073): met.
   * - R9
     - Noise estimate 50.7 to 56.2 uV (worst ff) at 85 C against 60: met
       (see R14).
   * - R10
     - The ideal count is computed from the replica's unloaded levels in
       every run.
   * - S1
     - ``flip_error`` 0.39 to 4.98% of a Vr against 5 (sign-off run of
       commit 2666126, OTA, comparator and array extracted): met in that
       draw, but 4.0 to 6.5% at ff in a second draw of three samples
       (design failures, notes 2.14 and 2.17). A dead flip gives more than
       100% and -8/9 count of analog error (``tests/test_ideal.py``).
   * - S2
     - FLIP is a level in the sequencer RTL; the conversion, power and
       agreement decks take their levels from its Icarus run, and
       ``sequence_mismatches`` is 0 in every conversion run; the logic bench
       checks 8336 sequence levels with 0 failures, and FLIP sent as a
       one-cycle pulse is caught (CI run of commit 25aa442): met.
   * - R11
     - ``counter_error`` 0 in every conversion run; ``logic_check`` counts
       64, -65 and 31 at tt, ss and ff and three samples at each;
       ``power_counter`` 0 at tt. The all-transistor 64+64 conversion at ff
       sample 1 (``make conversion-transistors``, gear with ``trtol=1``,
       run on this machine outside CI) counted 0, 14, 28, 42, 56 with no
       counter error, where the first channel's deck missed by 158 and
       gear alone by 30.
   * - R12
     - See R6; the conversion budget stays open with three recorded
       attempts (``signoff/pending``). The drawn OTA and comparator are
       simulated with their extracted fingers merged, which keeps a
       conversion at its schematic cost (note 1.11).
   * - R13
     - OUT stays in 0.475 to 0.925 V in all nine runs with the drawn
       blocks extracted, against 0.405 to 1.128 V before (R2).
       With the RC phase generator (CI run of commit 498b073) the
       decision latch flips inside a time step in no run
       (``decision_slips`` 0); ``wrong_decisions`` 1 at ss sample 2, a
       comparator decision that took about 12 ns on an input within a few
       millivolts of its threshold (open). Every input counts its ideal
       count at every corner and sample (``conv_corners`` met).
   * - R14
     - Estimate by top-plate charge in both phases, ``noise_ktc`` 0.86 to
       0.99 at 85 C (met). With the bias filter and the OTA, comparator
       and capacitor array extracted: 53.4, 50.7 and 56.2 uV at tt, ss
       and ff (``signoff sim`` of ``noise``; design failures, notes 2.8
       and 4.2). Met.
   * - R15
     - The booster's 40 to 50 ns recovery was the tail; with it removed
       and the VG switches lvt, settling 30.5 to 34.6 ns on the schematic
       (R7). Extracted, after the fold diffusions were shortened, the load
       on OUT raised to 0.75 pF and the PMOS cascode bias line given 9 uA,
       35.3 to 38.2 ns (note 4.2). Met.
   * - R16
     - Open (S1).
   * - R17
     - Review wording names no people; the offset is printed only from a
       conversion whose counter check passes; notes 1.3 and 3.5 corrected.
   * - R18
     - ``.ci/run`` prints its CPU total: 182.5 CPU-minutes for commit
       49160e0, 167.3 for commit 25aaf4f, and 230.4 for commit 313b57a,
       with the blocks drawn, over the 200 allowed (listed as open).
   * - R19
     - ``logic_check`` runs the long-carry pattern at 40 MHz without the
       phase generator, which the ``phases`` bench holds; see R6 for its CPU.
   * - R20
     - Power 337.2 uW at tt with every block and all the logic as
       transistors, the drawn blocks extracted and Cs = 0.5 pF (row
       ``power``, CI run of commit 313b57a); 327.3 uW with Cs = 1 pF in an
       earlier design run (``signoff sim`` of ``power``).
   * - R21
     - The noise bench prints the flicker part (about 15 uV) and the
       broadband part; a linear grid of 5000 points to fclk/2, with
       |H|^2 checked to average 2/N.
   * - R22
     - Row ``power_counter`` met at tt; the recorded all-transistor run is
       in R11.
   * - P1
     - ``col_settle`` 0.56 to 1.05% of 0.8 V against 0.05 (worst ss sample
       2); 4.0% at tt and 20 MHz, where the conversion holds 2 counts (CI
       run of commit 25aa442). Open.
   * - R23
     - Cause confirmed on the schematic at tt (design failures, note
       2.11); a second cut met both directions at tt and ff but not at ss
       (49.6 ns), where the phi2 loop crosses at 32 MHz; out of reach with
       the constant-gm bias inside 500 uW (note 2.13); a threshold-
       referenced bias, a falling-slew pull-down and the OTA's current
       switched with the phase did not meet it either (note 2.15); with
       its own sink line, cancelling charge and a longer output cascode
       a schematic cut met both directions within 38.3 ns, not yet drawn
       (note 2.15 (l)). The settling deck now integrates by gear, as every
       deck with kit logic (note 1.22; 37.9 ns at tt in the CI run of
       commit 0bb7713). The bench change waits for an OTA that meets it.
       Open (``settling-falling``).
   * - R24
     - The crossings are rows of the configuration
       (``ota_gain_crossed``: 55.4 dB at ff, 1.62 V, 85 C). Open
       (``ota-gain-swing``; design failures, notes 2.12 and 2.13).
   * - R25
     - Open (``hold-floating-margin``): the floating hold crosses 2.5 to
       2.9 times higher than phi2, so 60 deg at tt and ff and settling at ss
       need 40 to 55% more OTA current with this bias (design failures,
       note 2.13); ``ota_loop_crossed`` 59.3 deg at ff, 1.62 V, 85 C. With
       the OTA's current switched with the phase the floating hold had
       73.8 deg or more at every point on the schematic, but that cut
       missed settling (note 2.15).
   * - R26
     - Built: ``make sequence`` runs the sequencer RTL in Icarus and writes
       PWL sources at cycle numbers times {tcyc}; the post step checks the
       five pins in every cycle, 0 mismatches in every conversion run (CI
       run of commit 25aa442): met.
   * - R27
     - ``analog_error_counts`` 0.25 to 0.30 at tt, 0.37 to 0.54 at ss and
       0.27 to 0.32 at ff over the mismatch samples, 2.31 at tt and 20 MHz
       (sign-off run of commit 2666126, extracted core); ``make test``
       passes its known-answer tests.
   * - R28
     - The three delay cells of the delayed enable are kept (dont_touch,
       supplies tied first) and counted in the routed netlist, row
       ``flow_delay_cells`` 3 (CI run of commit 25aa442): met.
   * - R29
     - Decision 0.83 to 2.89 ns (ss) on the bias block's current, no wrong
       decision (CI run of commit 25aa442): met.
   * - R30
     - Branch currents planned from measured figures at ss (design
       failures, note 2.13): tail 77.8 uA, sinks 54.8 and branches 15.9 uA
       there; open with R23 to R25; power 345.4 uW at tt (CI run of commit
       25aa442).
   * - R31
     - One 64+64 conversion at tt took 210 s of analysis against 350 s for
       the kit delay cells, side by side on a shared machine, and 141.6 to
       200.8 against 263.7 to 264.9 s each alone on an idle one; gaps met at every corner
       and sample (R8). With device bypass a conversion took 130.3 s alone
       and 104 to 161 s in CI (design failures, note 3.15). The budget of
       90 s stays open.
   * - R32
     - Met (R1).
   * - R33
     - See P1; the datasheet states the column load.
