=========================
ourcolsd design failures
=========================

.. ---------------------------------------------------------------------------
.. failures.rst  --  failures met in design, with cause and fix
.. ---------------------------------------------------------------------------

Each note gives what failed, its cause and the fix that was made. Figures
in the notes are from the schematic, in runs of one bench at one corner
(``signoff sim`` or a copy of its deck with a changed step or saved nodes),
unless a note names the sign-off run inside ``.ci/run``.

1 Benches
=========

1.1 Conversion deck far over its CPU budget
   At ``reltol=1e-4`` thirty cycles of the channel took 170 s, about 760 s a
   64+64 conversion against 150 s. The tight tolerance tripled the time
   points and each costs about 15 ms with the logic cells. Fix: the default
   ``reltol`` (1e-3) and the KLU solver.

1.2 Conversion ran twice
   A deck-level ``.meas tran ... avg`` next to a ``.control`` section made
   ngspice run the whole transient a second time after the control
   section. Fix: waveform measures are made inside ``.control``; only
   ``.meas ... param`` lines stay in the deck.

1.3 Ripple counter miscounted in the conversion deck
   With looser ``abstol``, ``vntol`` and ``chgtol``, or with time steps up
   to 5 ns or 1 ns, the transistor counter lost a bit in a few hundred
   cycles. The first cut held the step to 0.5 ns, which cured the cycles
   that were rerun but not the conversion (note 3.5). The cause is
   trapezoidal ringing on settled logic nets, and the step limit is no
   cure (note 3.6).

1.4 Settling figures computed from deck measures
   ``.meas`` results of the deck are not vectors of the ``.control``
   section, so ``let band = ... v_final`` failed. Fix: all measures of the
   settling bench run inside ``.control``.

1.5 Loop gain flat at 14 dB in phi2 and hold
   The DC path across Cf was a 1 TOhm resistor, which ngspice's gmin of
   1 pS swamps: the OTA input sat at half the output and the OTA was out
   of its operating point. Fix: a 1 MH inductor sets the DC point in the
   loop and noise benches, and is open at every analysed frequency.

1.6 Noise of the transfer read 332 uV a cycle
   ``V(out,vg)`` includes the thermal noise of the switches in series with
   Cf, which reaches tens of GHz and is never held on Cf. Fix: the noise
   bench reads the voltage across the Cf plates.

1.7 Comparison signs in ``.control``
   ``<`` and ``>`` in ``let`` and ``if`` are taken as redirection, so
   ``let bit = a > b`` wrote a file. Fix: ``lt`` and ``gt``.

1.8 Conversion over its CPU budget
   With the transistor counter, trapezoidal integration and a 0.5 ns step
   limit a 64+64 conversion cost 369 s of one core against 100 s, and the
   twelve counter stages were 61% of it. Fix, in part: the conversion deck
   keeps the count gate, decision latch, DAC select, phases and every
   analog block as transistors and replays the synthesised counter netlist
   in Icarus on the run's count, enable and clear lines (note 1.9), under
   gear with a 5 ns step limit. The transistor counter is held by
   ``logic_check`` and by the ``power`` bench. A conversion still costs
   about 125 to 145 s with five to eleven runs sharing the machine; the
   faster charge tolerance that brought it to 55 to 100 s is unsound
   (note 3.10).

1.9 XSPICE bridges doubled the time points
   The counter first ran under ``d_cosim`` behind an ``adc_bridge``. Any
   event-driven instance in the deck changes ngspice's step control: on
   8+8 cycles at tt one ``adc_bridge`` on a static supply node took the
   run from 4749 to 11799 accepted points and 1605 to 4769 rejected
   ones, the same as the whole co-simulation. Fix: the counter feeds
   nothing back into the analog part, so the post step replays its
   gate-level netlist on the recorded lines after the run, with the pin
   loads of the stages left on those lines.

1.10 Planted OTA fault stopped applying
   The CI run of commit 49160e0 ended FAIL: the patch of the planted OTA
   fault still named the old OTA's lines, so it no longer applied, and the
   out_min row missed in two samples had no pending row. Cause: the OTA
   was redrawn without rebuilding its fault, and the pending list was
   written from design runs before the sign-off run. Fix: the patch moves
   the same gate on the new OTA (gain 49.2 dB at ss when applied, caught
   in the CI run of commit 25aaf4f), and the pending list is written from
   the sign-off run.

1.11 Extracted blocks doubled a conversion's CPU time
   With the OTA and the comparator simulated as Magic extracts them, one
   64+64 conversion at tt took 340.8 s of analysis on an idle machine,
   against 182.6 s on the schematic (``signoff sim`` of ``conversion``
   with one input, run side by side). Magic writes one MOS a finger: 146
   in the OTA and 46 in the comparator, and each is evaluated at every
   time point. Fix: the channel simulates Magic's netlist with each
   device's fingers merged into one multi-finger instance (widths,
   junction areas and perimeters summed, ``nf`` the count; every wire
   capacitor kept), given to ``signoff`` as the blocks' own extraction,
   which it matches against the schematic. The same conversion then took
   172.6 s; settling, gain, phase margin and noise moved by less than
   0.5% (``signoff sim`` of each bench at tt, ss and ff).

1.12 CI over its CPU budget with the blocks drawn
   ``.ci/run`` of commit 313b57a took 230.4 CPU-minutes against 200 (3582
   s on the 8-core machine), against 167.3 for commit 25aaf4f. The eleven
   conversion runs took 182 of them, 191 to 204 s a conversion against
   149 to 180 s before. Two idle runs of one conversion on that commit
   took 160.5 and 203.0 s, and one with the earlier 3 uA cascode bias
   155.3 s, so the machine's own spread is as large as the rise. Cause not
   found; open (``ci-cpu`` in the pending list).

1.13 Phase generator's delay chain cost most of a conversion
   The phase generator delayed CLK through eight clkdlybuf4s50 and s25
   cells and four inverters, twelve stages switching one after another
   about 0.3 ns apart after each CLK edge. Their slow internal nodes made
   short steps and rejected points: one 8+8 conversion at tt took 70 s
   of analysis with them, 33 s with the two delays replaced by ideally
   delayed pulses (a measurement only), on copies of the deck run side by
   side. Fix: each delay is one RC ramp into one inverter
   (``spice/phase_delay.sp``, 48 squares of res_high_po on 0.10 pF of
   MIM). The same 8+8 conversion took 40 s, and one 64+64 conversion at
   tt 210 s against 350 s (258 against 405 s in an earlier pair), each
   pair run side by side on the shared machine, and 141.6 to 200.8 s
   against 263.7 to 264.9 s run alone on the idle machine (``signoff sim``
   of ``conversion`` with one input, this design and commit da96488). The
   budget of 90 s is still missed: with ideal pulses the rest of the deck
   sets the cost. A
   weaker drive or restore inverter in the stage changed the cost by
   less than 5%.

1.14 Phase gaps read long with stand-in loads
   The ``phases`` bench loaded each phase with 50 fF. Inside the channel
   the phases drive the switch gates, local drivers, comparator and front
   logic, and the gap read shorter: 1.38 ns at tt and 1.91 ns at ss in
   the settling bench, against 1.61 and 2.34 ns in the ``phases`` bench.
   Fix: the ``phases`` bench drives the channel itself, converting a
   mid-scale input, and reads the gaps at the generator's outputs there.

1.15 Third conversion input outside the column window
   The third input sat at reset 1.055 V so that a dead flip of Cf would
   move its count (29 against 27), which put it outside the 0.25 to
   1.05 V window. With the gain moved by 0.5% or 1 mV of offset the
   dead-flip count of that input spans 27 to 29, so the check was
   fragile too. Fix: reset 1.05 V; a dead flip is caught by
   ``flip_error`` (over 100%) and reads -8/9 count of analog error at
   every input.

1.16 Comparator bench pessimistic at ss with an ideal bias
   The comparator bench fed the preamp an ideal 5 uA and decided in
   3.995 ns at ss. On the bias block's 3.57 uA at ss it decides in
   2.879 ns: the preamp outputs sit lower, so the StrongARM's PMOS input
   pair gets more gate drive. Fix: the bench takes its bias from the
   ``bias`` block, its OTA output held at the OTA diode's level.

1.17 Bench pixel lost its level with the sequencer's TX pulse
   With the conversion deck's levels first written from the sequencer RTL,
   the equal-level input counted 13 against an ideal of 0 at tt, with the
   counter equal to the applied decisions (``signoff sim`` of
   ``conversion`` at tt, one input, schematic switches, OTA, comparator and
   array extracted). Cause: the bench pixel stands for the photodiode's
   charge by a DC level that its transfer gate holds on FD through the
   signal phase; the RTL's TX is a two-cycle pulse, so FD floated once it
   fell and the column left the replica's level. Fix: the bench pixel's
   transfer gate rises with the sequencer's TX and stays up to the next
   clear (``ourcolsd/sequence.py``), and every count then equalled its
   ideal, with no pin off the RTL's log.

1.18 Model bench figures read empty or from the wrong step
   ngspice's control language has no min() or max(), so the OTA clip
   figures printed empty, and ``if $step = up`` does not compare strings,
   so both settling steps measured the falling one. Fix: vecmin and
   vecmax, and each step's control block written from Python, with each
   measured time reset first, since a failed measure keeps its old value.

1.19 Model's reset sample took the signal level
   The INL bench moved COL to the signal level right after the last reset
   cycle's clock edge, so that cycle's phi1 sample took the signal level:
   the counts stayed right but the residue was off by a dV. The test of
   the model against the ideal count found it. Fix: COL moves once the gap
   has begun.

1.20 Planted capacitor-ratio slip could not move the model
   A ratio slip in the schematic of the capacitor array moved no model
   figure: the benches simulate the drawn array's extraction, and a or
   Cr/Cs only scale the transfer, which leaves the INL. Fix: the model's
   planted fault is the DAC switch to VREFP at a tenth of its width, which
   slows the falling step that the model reads (model INL 3.39 LSB at tt
   and 106 at ss in runs of a patched copy; not caught at ff, 0.095).

1.21 Agreement deck writer joined its lines
   The pattern that replaced a line of the conversion deck, ending in
   \s*$, swallowed the blank line after it. Fix: [ \t]*$; the simulation
   was not affected.

1.22 Settling deck integrated kit logic by the trapezoidal rule
   The settling deck holds the phase generator and the column logic as
   kit cells but ran the default trapezoidal rule, against the rule of
   note 3.6. It showed on a switched-current OTA cut (note 2.15): OUT
   carried a 7.5 ns ripple of about 0.1 mV, half the 0.1% band, and the
   deck read 42.9 and 48.9 ns at tt where gear read 29.7 and 29.3. Fix:
   gear in the settling deck. On the OTA as drawn (signoff sim, schematic
   switches, bias and logic) it reads 37.9, 37.8 and 35.2 ns at tt, ss
   and ff and 45.4 ns at ss, 1.62 V, 85 C, against 38.5, 38.0, 35.1 and
   45.6 under the trapezoidal rule (CI run of commit 25aa442); the CI run
   of commit 0bb7713 read the same under gear. The model bench writes a
   settling deck of its own, with the same kit logic, that still runs the
   trapezoidal rule; open.

2 Circuits
==========

2.1 Input pair out of headroom with standard PMOS
   ``pfet_01v8`` needs about 1.0 V of gate drive (Vsg) at gm/Id 16, which does not fit
   below a 0.70 V common mode on 1.62 V. Fix: lvt PMOS for the pair and the
   loads, with a cascode on each input device, since the lvt device at
   L = 0.35 um has an Early voltage near 1 V.

2.2 ``pfet_01v8`` at w = 0.42, l = 20 stops at ss
   Its model bin fails a BSIM check (Pclm not positive) and aborts the
   operating point. Fix: l = 15.

2.3 Bias currents 34% up at ff
   The constant-gm reference follows res_high_po, whose low corner raises
   every mirrored current at ff. OTA headroom and current are checked at ff,
   not only at tt.

2.4 Phase margin 23 degrees in hold and reset
   With beta near 1 and only wiring on OUT, the crossover in phi1 hold and
   reset was three to four times that of phi2, where the folding and mirror
   poles cost the phase. Fix: a 1.25 pF hold load on OUT whose far plate is
   grounded outside phi2 and floats in phi2; margins are now 63 to 69
   degrees at every corner (``ota_loop``).

2.5 Hold load kicks OUT before the strobe
   When phi2e falls the floating plate of the hold load is grounded, and OUT
   is pulled by most of that phi2's step. The comparator strobes 2d later,
   so some decisions are taken on a disturbed OUT and the residue spans
   about 0.45 to 0.98 V instead of 0.475 to 0.925 V. The count identity
   holds, since the counter counts the applied decisions. Fix: the
   comparator gives DONE (a nand of its set and reset lines), and a latch
   in the switch network grounds HOLD only once DONE has risen, and
   releases it in the next enabled phi2e. The strobe now decides on the
   OUT that phi2 left, and the kick comes after the decision. In a 16+16
   run at tt with three samples (``signoff sim`` of ``conversion`` with
   ``ncycles=16``) OUT stayed within 0.495 to 0.913 V.

2.6 OUT-side transmission gates weak at ss
   At ss, 1.62 V, -20 C a standard PMOS in the Cf transmission gates nearly
   turned off near 0.95 V, which put a pole inside the loop and an overshoot
   above the swing. Fix: lvt PMOS, w = 24 um, l = 0.35 um.

2.7 Integrator settling at ss
   The step of a Vr settled in 56 ns at ss against 40 ns, with a tail of
   about 10 ns on VG. Tripling the current of the cascode bias diode took
   64 ns to 56 ns. At Cs = 1 pF the same OTA took 115 ns. Cause of the
   tail: at the top of the step (OUT 0.94 V, VDDA 1.62 V) the output
   cascode's gain booster held its source about 0.59 V below VDDA, leaving
   the cascode about 0.09 V, and the booster's 1.5 uA recovered with a 40
   to 50 ns time constant; bypassing the three cascode bias lines with 1 pF
   changed nothing (115 to 123 ns, same tail), removing the booster removed
   it. Fix, in part: no booster, gain from device lengths; 96 uA tail,
   66 uA sinks; bias lines bypassed; the switches in series with the
   capacitors doubled, and the top-plate and Cf switches on VG lvt, whose
   drive at VG = 0.7 V at ss was the rest of the tail (an ideal 0.7 mS
   amplifier settled in 68.9 ns with the old top-plate switch). Settling
   was then 48.5 ns at tt, 60.8 at ss and 48.0 at ff (``settling``). OUT
   slewed at about 17 mV/ns at tt, some 34 uA into the phi2 load, not the
   66 uA of a sink: the NMOS cascode of the sourcing branch sits near
   threshold at its 18 uA, so it cannot pass a sink's current without
   pulling the fold node into the sink's triode edge. Tried on copies of
   the decks: sinks above the tail (160 um) gave 30.5 ns at ff but nothing
   at ss; a 0.5 pF bypass on cascode_p changed nothing (42.0, 65.4, 47.0
   ns); more tail or branch current took the ff gain to 63 to 65.6 dB or
   the ff margin to 57 degrees. With Cs back at 0.5 pF (note 2.9) the same
   OTA, with a 0.55 pF load of its own on OUT (note 2.10), settles in
   34.6 ns at tt, 34.3 at ss and 30.5 at ff (schematic, CI run of commit
   49160e0).

2.8 Noise of the phi2 transfer
   The estimate was 87 uV at tt against 60 uV. The folding current sinks
   gave about 60% of the transfer term; narrower sinks lowered the noise
   but took the ff gain to 56.5 dB at OUT = 0.475 V. Two faults of the
   estimate were found as well: the phi2 term read the voltage across Cf,
   which counts the VG island's own parasitic (about 1.17 times high at
   tt), and every cycle's variance was weighted by 2/N, which underweights
   the OTA's flicker noise near 73 kHz by up to 58 times. Fix, in part:
   both phases read the top-plate charge over Cs, the flicker part of the
   phi2 term is weighted by the conversion's transfer, and the phi1 term
   is held to sqrt(kT (Cs + Cr))/Cs within 20% (row ``noise_ktc``). With
   Cs = Cr = 1 pF the estimate was 46.9 uV at tt, 44.1 at ss and 49.7 at
   ff (85 C), but the column could not settle that load at 20 MHz (note
   2.9); at 0.5 pF, with the OTA's 0.55 pF load on OUT (note 2.10), it is
   57.5, 53.9 and 61.0 uV (CI run of commit 49160e0). A breakdown of the
   phi2 term by device at ff (ngspice's per-device noise summary of the
   deck) gave the sinks 55% of its variance, the pair 14%, the bias
   generator's output mirror and core 8% and the switches on VG 9%. Three
   more sink sizings were tried at tt, ss and ff (``signoff sim`` of
   ``ota_gain``, ``noise`` and ``settling``): l = 6 at the same width
   reached 56.4 uV but settled in 43.6 ns at ss, with twice the sinks'
   gate area on the unbypassed sink bias line; w = 48 at l = 3 reached
   56.6 uV but 62.7 dB at ff; w = 72 with 0.75 um cascodes reached 57.8 uV
   and 66.3 dB but 39.6 ns at ff, too thin. Fix: the sinks stay, and a
   1 pF MIM from the OTA's IBIAS line to VDDA filters the bias noise
   before the tail and sinks take it, for 55.8, 52.8 and 58.8 uV at tt, ss
   and ff with gain, settling and phase margin unchanged (schematic,
   ``signoff sim`` of each bench at each corner). Extracted, with the
   OTA's later changes (note 4.2), the estimate is 53.4, 50.7 and 56.2 uV.

2.9 Column kick at 1 pF of Cs
   Cs takes COL in phi1 from VREFN, so each sample pulls the column down by
   Cs/(Cs + Ccol) of x, and the bench pixel's follower (20 uA, 2 pF line)
   recovers with a time constant of about 22 ns, not the 5 ns planned.
   What is left when phi1e falls is a gain error: 1.6% of 0.8 V at 10 MHz
   with Cs = 1 pF (row ``col_settle``), and 8% at 20 MHz, where the
   64+64 conversion at tt then read 51 against 56 and missed ``conv_20mhz``
   by 5 counts against 2 (``signoff sim`` of ``conversion`` at tt, ss, ff
   with two samples); the 10 MHz rows held within one count. Three units
   of Cs would cut the error by only a quarter. Cs went back to 0.5 pF,
   where the 20 MHz conversion holds 2 counts and the column error is 0.5
   to 1.0%; the noise estimate then misses at ff by 1 uV. The 20 MHz row is
   a stretch row, which gates nothing, and the noise row binds, so this
   choice is to be revisited: Cs at 1 pF with a column that settles it,
   for example a buffer that precharges Cs in the first part of phi1.
   Open.

2.10 Phase margin of phi2 at ff with 0.5 pF of Cs
   With the lighter phi2 load the phi2 loop crossed at 53 MHz at ff with
   58.4 degrees. Fix: the OTA's own load on OUT from 0.3 to 0.55 pF, for
   61.4 degrees at ff and 70 or more at tt and ss (``ota_loop``, schematic,
   CI run of commit 49160e0).

2.11 Falling step cuts the OTA's mirror off
   The settling bench stepped one way only. Stepped the other way (COL
   at VREFN, decision 1) the integrator took 42.3 ns at tt against 40.
   Probed on the schematic at tt: at rest the tail carries 88 uA, the
   sinks 59 uA and each cascode branch 15 uA. On the falling step VG
   jumps to 0.87 V, the pair sends 85 uA into the left fold node, which
   rises to 1.04 V, and its cascode cuts off; the mirror gate rises from
   1.21 to 1.42 V, the load falls to about 1 uA, and OUT undershoots by
   24 mV and recovers by about 35 ns. Both swings also kick the sink bias
   line, whose current recovers over about 50 ns. Attempts on the
   schematic, none kept yet: sinks above the tail (no cut-off, 29.1 and
   30.6 ns at tt, but 62.0 dB at tt and 59.5 dB at ff at 233 uA, and
   longer devices to recover the gain cost the hold-floating margin); a
   floor current in the mirror branch (54 ns falling, since it takes
   slew current); the tail cut below the sinks (45.5 and 46.8 ns, too
   slow); slew clamps from the fold nodes to ground (lvt clamps leak at
   ff and 85 C, 46 dB; an lvt clamp on one fold node and a standard one
   on the other, with about 2 kOhm in series with the output capacitor,
   25.1 and 36.0 ns at tt but 54.0 ns falling at ss and 41.5 at ff).
   Open; the OTA's branch currents are re-planned from these figures.

2.12 OTA settling tails from its bias lines and bandwidth at ss
   With the fold clamps and the damped output load of note 2.11 (schematic
   attempts, not kept) the OTA still settled in 56.5 ns at
   ss (falling), 49.5 at ff at 1.62 V and 85 C and 61.8 at ff with high
   resistors and capacitors, where both steps took about 60 ns. Probed at
   that corner (copy of the settling deck with the OTA's nodes saved),
   OUT came within 3 mV of its final value by 30 ns and then drifted by a
   few tenths of a mV for some 30 ns: cascode_p, driven by a 9 uA weak
   diode, was kicked by 60 mV and recovered over about 20 ns, and
   cascode_n, driven by a 5 uA diode, by 13 mV over about 20 ns; the
   0.1% band is 0.23 mV. At ss the falling step's last 25 mV decayed with
   a time constant of about 6 ns, the phi2 loop crossing at 26 MHz: the
   tail there carries 68 uA against 96 at tt. Attempts (gain bench and
   copies of the settling and loop decks at the points named):
   sinks at 1.1 to 1.17 times the tail with loads and cascodes resized
   for the 47 to 52 uA a branch (no cut-off, but 57 to 65 dB at tt and
   53 to 60 dB at ff; with l = 2 PMOS cascodes and l = 1 loads 65.5 dB at
   tt but 40.1 and 43.6 ns at tt, 55.8 and 68.0 at ss, since the ss tail
   fell to 54 uA); the output capacitor at 0.45 pF with 3.4 kOhm (ss rise
   27.3 ns, fall 50.6, but hold-floating margin 48.8 to 50.6 degrees);
   the same at 0.94 pF or 1.1 pF (hold floating 57.4 to 63.7 degrees, but
   ss 40.8 and 55.3 ns, 50.4 and 61.3 ns); a wider lvt clamp on fold_left
   (12 and 24 um: ss falling 50.9 and 51.7 ns, and at 24 um 62.9 dB at ff
   from its leakage). One variant of the fold bias diode hung the gain
   bench's operating point at ff and was dropped.
   Best schematic cut so far, not yet kept (the OTA stays as drawn):
   cascode_p from a replica stack (a diode at the cascode's
   density over a triode device, 23 uA), which keeps the load 0.24 to
   0.41 V; cascode_n from a 13 uA diode; tail and sinks 25% up with the
   cascodes, loads and input cascodes widened in proportion (120 uA
   tail, 80 uA sinks, 215 uA in the OTA at tt). Settling, both steps on
   the two-way settling bench not yet landed, is then 27.7,
   49.6 and 25.0 ns at tt, ss and ff, 31.6 to 34.3 at the 1.62 V, 85 C
   crossings and 41.9 at ff with high passives; gain 64.0 to 66.7 dB,
   hold-floating margin 51.8 to 64.2 degrees, noise 51.4 to 58.7 uV,
   channel power 440.9 uW at tt.
   Open: the falling step at ss, with the sinks still below the tail, the
   gain and the floating hold's margin miss.

2.13 OTA second cut out of reach with the constant-gm bias inside 500 uW
   Probed at ss on copies of the two-way settling deck with the OTA's
   nodes and device currents saved (the best schematic cut of note 2.12):
   the tail carries 77.8 uA there against about 120 at tt, the sinks 54.8
   and each cascode branch 15.9. On the falling step VG rises by only
   78 mV, so the pair is not fully steered (60 against 17 uA); the mirror
   side cuts off and OUT falls at about 11 mV/ns on the 38 uA of the
   right cascode, and its last 15 mV settle with the phi2 loop's own time
   constant, 5 ns: the loop crosses at 32 MHz at ss against 45.6 at tt,
   with 80 deg of margin. The falling step takes 47 to 51 ns there.
   Attempts (copies of the settling deck at ss; copies of the loop and
   gain decks at tt, ss, ff and the 1.62 V, 85 C crossings):
   (a) each bias line held by 100 pF in turn (cascode_n, cascode_p,
   bias_n, cascode_in, IBIAS): ss falling step 50.5 to 52.6 ns against
   50.8 for the same copy (these copies, (a) and (b), ran without the
   sign-off's ngspice compatibility setting, which gives 49.6 ns), so the
   bias lines do not set it;
   (b) 10 or 25 uA more in both sinks, or 25 uA in the mirror side only:
   53.2 to 54.6 ns, so the cut-off does not set the time at ss either;
   (c) the non-dominant poles (fold cascodes a third as wide, loads, load
   cascodes or input cascodes half as wide, fold clamps removed): the
   hold-floating margin moved by -0.3 to +2.5 deg;
   (d) the input pair 1.5 or 2 times as wide, or at l = 0.35: the phi2
   crossing moved by -28 to +2%, since beta falls as the pair's gate
   capacitance grows;
   (e) the bias branches cut from 53 to 26 uA, with bypass capacitors in
   place of current, and the saving put into the tail (145 uA) and the
   sinks: phi2 crossing 36.3 MHz at ss (+12%), ss falling step 47.1 ns,
   but hold-floating margin 47 to 59 deg and 0.8 dB less gain;
   (f) the damped output load swept over 0.75 to 1.3 pF and 1.2 to 4 kOhm:
   at tt the floating hold reaches 58 to 59 deg only where the phi2
   crossing falls to 44 to 46 MHz, about 32 MHz again at ss.
   Cause: the constant-gm bias sets the pair's gm as 1/R, and over the
   locked corners the phi2 crossing spreads from 0.71 to 1.19 times its
   tt value (at ss the resistor is 13.8% and the MIM 11.5% high, and the
   devices cold), while the floating hold crosses 2.5 to 2.9 times higher
   than phi2 (beta 0.87 against 0.6 on about half the load). Settling at
   ss wants about 45 MHz there; the floating hold's 60 deg wants at most
   about 46 MHz at tt and ff. Both hold only with 40 to 55% more tail
   current, about 600 uW for the channel against 500.
   Open: a bias whose gm tracks the capacitors (a switched-capacitor
   resistor at the modulator clock) or a smaller spread of the crossing
   over the corners; the OTA stays as drawn and the two-way benches wait
   for it (pending list).

2.14 Flip of Cf leaves 5.6% of a Vr at ff
   ``flip_error`` read 5.59% of a Vr at ff sample 2 against 5 (CI run of
   commit 3827e72), the same -12.3 mV on every input, whose residues
   before the flip are alike. Cause: the charge of the flip switches and
   the junction and plate capacitance of the plate that crosses to VG.
   Attempts on a 16+16-cycle copy of that run (5.96% there): half-size
   dummies of opposite phase on both plates of Cf, 5.71%; the OUT-side
   PMOS of the flip TGs at half width, 4.05%; both devices of those TGs
   at half width, 4.73%; the two NMOS to VG at half width, 4.92%; the
   PMOS and the NMOS to VG both at half width, 3.29%, but the TGs sit in
   the loop in series with Cf, and settling then took 48.9 ns at ss and
   the loop margin fell to 59.7 deg at ff (``signoff sim`` of ``settling``
   and ``ota_loop`` at tt, ss and ff on the changed switches). Not kept;
   the flip's charge wants cancelling without narrowing the loop's TGs.

2.15 Threshold-referenced bias, slew pull-down, switched OTA current
   More attempts on the second cut of note 2.12, on copies of the
   two-way settling deck and the four-configuration loop deck with the
   sign-off's ngspice setting (tt, ss, ff and ss, ff, tt at 1.62 V, 85 C).
   (g) The bias as a threshold reference, I = Vgs/R (an NMOS sensing its
   own Vgs across 355 um of res_high_po_0p35, a follower and a PMOS
   mirror), set for the tt current of the constant-gm bias: OTA current
   187, 189 and 241 uA at tt, ss and ff, and 133 and 178 uA at ss and ff
   at 1.62 V, 85 C (constant-gm: 215, 160, 300, 205, 271); phi2 crossing
   45.2, 36.9, 44.6, 32.2 and 41.3 MHz (constant-gm: 45.6, 32.4, 54.1,
   36.3, 49.4). The spread narrows from 1.67 to 1.40 but its slow end
   moves to 85 C, and the settling bench read 445 to 483 ns at every
   point: its start-up, adapted from the constant-gm one, did not start
   the reference within the bench's window. Both references divide by a resistor,
   so 1/RC spreads 0.79 to 1.27 whichever is used; an equal crossing at
   every row's point wants 1.32 to 1.39 times the tt current on the slow
   process at either temperature and 1.05 to 1.10 on the fast one, a
   current that rises on slow devices, which neither reference gives.
   (h) The floating hold's phase, read at 100 MHz at tt, each stand-in a
   measurement only: the loop lags 28.1 deg beyond an integrator. The
   input cascodes' node holds 4.2 deg (without them 60.2 deg of margin,
   but 6 to 8 dB of gain lost), the load cascode node 5.9, the Cf
   switches 2.7, half-width loads 1.4, the sinks' fold junctions 1.2; no
   pole holds much more than a fifth of it. Input cascodes narrower or shorter
   (40 um at l = 0.35 or 0.5, 80 um at l = 0.35): +0.9 to +2.5 deg at tt,
   0.4 to 1.2 dB less gain at ff, and at 40 um, l = 0.5 the ss crossing
   falls to 28.5 MHz.
   (i) A falling-slew pull-down, an lvt NMOS from OUT to VSS on fold_left
   (4 or 12 um): ss falling step 51.7 and 50.9 ns against 49.6, so the
   ss step is not slew-bound; the 12 um device costs 1.5 dB at ff.
   (j) The OTA's current switched with the phase: two thirds of the tail
   (144 of 182 uA) and of each sink (72 of 111 uA) on only while the
   top plates are on VG (phi2e and EN, the switch network's VGON), each
   through a series switch on its drain side, the cascode branches at
   20 uA in both states. Loop deck at tt, ss and ff and ss, ff, tt at
   1.62 V, 85 C: phi2 margin 62.2 to 75.5 deg with its crossing at 43.5
   MHz at ss and 68.1 at ff, and the floating hold, held and reset
   configurations at 73.8 to 85.7 deg, since the hold loops now run on a
   third of the tail; gain over the swing as the second cut (64.1 dB
   least, at ff); OTA current 273 uA with the state pin high and 132 uA
   with it low at tt (gain deck), so about 196 uA over a cycle at a
   45% duty, against 215. The settling bench then
   read 78 to 135 ns in the worse direction at the six points: each
   switching kicks the sink bias line (45 mV at ff, the switched sinks'
   gate charge), which recovers over about 200 ns; with a 20 pF bypass
   on each bias line it read 28 to 241 ns, a 0.4 mV creep over 250 ns
   at ff against the 0.29 mV band. A switched source instead of a drain
   switch kicked the line through the sinks' gate-source capacitance and
   starved the OTA for about 100 ns. Open: bias lines that the switched
   halves do not kick (their own lines, or cancelling charge), and a
   settling bench that runs the phases at the modulator clock, since
   its long phi2 reads the bias lines' slow return as settling.
   (k) The switched sinks on a gate line of their own (a 10 uA diode off
   IBIAS, matched to bias_n), the switched tail left on IBIAS, and on
   each line an MOS capacitor driven in antiphase (the switch state's
   complement on its channel) at 0.28 of the switched devices' gate
   area, which takes back the channel charge that the switched devices
   give up; a third of the area over-cancelled by about 15% at tt and
   ff. Settling both ways under gear (note 1.22): 29.7 and 29.3 ns at tt,
   29.5 and 38.0 at ss, 22.8 and 22.7 at ff, 23.3 to 32.4 at the three
   1.62 V, 85 C points; on a copy clocked at 10 MHz for 30 cycles before
   the step, against a long-held phi2 of the same history, 20.5 and 27.9
   ns at tt and 20.4 and 19.9 at ff (ss not run). Loop margins as (j),
   within 0.13 deg. OTA current 283.7 uA with the state pin high and
   142.2 uA low at tt. Gain over the locked swing, 0.475 to 0.925 V:
   67.8, 65.4 and 65.0 dB at tt, ss and ff against 66, the fold nodes'
   headroom at the bottom of the swing as in the second cut, so this cut
   would lose the met gain row at ss and ff. Not run: noise, start-up,
   power, mismatch of the dummies' cancellation, the drawing.
   (l) Gain of (k): the pull-down side sets it, XMC2 having 0.19 V of
   Vds at ff and 0.475 V (gm/gds 39 there against 103 at 0.925 V), and
   at ss the load too (XML2 at 0.24 V of Vsd). Both fold cascodes at
   l = 1 gave 67.5 dB at ff but 55.6 deg in phi2 at ff; wider sinks,
   a longer load, a higher or lower fold level, wider or shorter
   cascodes gave -2.4 to +1.1 dB or cost the top of the swing. Only the
   output-side cascode longer, XMC2 at l = 0.65 with XMC1 at 0.5, met
   every row's limit on the schematic at the six points: least gain
   over 0.475 to 0.925 V 69.3, 66.6 and 66.25 dB at tt, ss and ff and
   66.4 to 67.6 at 1.62 V, 85 C; phi2 margin 60.6 deg least (ff, 1.62 V,
   85 C), hold configurations 73.0 deg or more; settling within 38.3 ns
   both ways; noise 56.2, 51.1 and 58.9 uV at tt, ss and ff at 85 C
   (an estimate from .noise, against 60). Over 0.46 to 0.94 V it still
   reads 65.2 dB at ff. Best
   cut so far; not yet kept: its margins are thin (0.25 dB, 0.6 deg,
   1.7 ns), and the cancellation's check over mismatch, start-up, power
   and the drawing with the new pin are still to do.
   Open, as note 2.13: the OTA stays as drawn and the two-way benches
   wait for it.

2.16 DAC switch to VREFP barely on at ss and cold
   The DAC's PMOS to VREFP (w = 8, l = 0.15, body on VDDA) had only VREFP,
   1.1 V, of gate drive, and its body sat 0.5 to 0.9 V above its source,
   which raised its threshold. At ss and -20 C it was barely on and Cr's
   bottom plate crept up to VREFP: the smallest falling step (COL 1.05 V,
   b = 1) settled to 0.1% of the largest step in 28.3 ns at tt, 45.1 ns at
   ss and 62.0 ns at ss, 1.98 V, -20 C, with the plate 184 mV below VREFP
   20 ns into phi2 there. No bench showed it, since the settling bench
   steps upward with the switch off. Fix: the bench ``settling_dac`` with
   rows at tt, ss and ff and at ss, 1.98 V, -20 C, and the switch as an
   lvt PMOS with its body on VREFP in a well of its own, w = 8, l = 0.35:
   22.0, 25.6 and 23.0 ns at tt, ss and ff and 25.5 ns at ss, 1.98 V,
   -20 C, with the OTA, comparator and array extracted. At w = 4 it took
   31.5 ns at ss and at w = 12 23.7 ns; an lvt PMOS with its body on VDDA
   needed w = 16 for 23.9 ns at ss, 1.98 V, -20 C. The model bench's
   falling step of a Vr now reads 42.1, 47.7 and 51.2 ns at tt, ss and ff
   (44.6, 41.4 and 51.5 before), the OTA's own falling step of note 2.11,
   which stays open. The planted fault at a tenth of the switch's width
   reads a model INL of 0.34, 2.16 and 0.29 LSB at tt, ss and ff.

2.17 OUT's lower swing with the comparator's mismatch offset
   The lowest OUT of a conversion is the comparator's trip point less a
   (Vr - 50 mV) and the per-cycle offset, so the row ``out_min`` leaves
   the trip point at most 8.9 mV below VCM at ff. The comparator's offset
   cancels in the count and was never budgeted against the swing. Its trip
   point, read from each run's decisions against OUT at the end of phi2,
   spreads from 12 mV below to 6 mV above VCM over the mismatch samples,
   most likely the latch's offset over the preamp's gain of 5 to 8. With
   the DAC's switch changed (note 2.16) every sample was drawn anew, since
   ngspice draws other values from the same seed once a device or a node
   of the netlist changes (w = 8 written as 8.0 kept them, the switch's
   body moved to VREFP alone did not): the phase gaps moved too
   (``phases``, ss sample 3, 2.319 ns before and 2.370 ns after). In the
   new sample 3 the trip point sits 10 to 12 mV below VCM at every corner,
   and OUT reached 0.4744 V at ff against 0.475; the earlier draws had
   held the row at 0.478 V over the nine runs, with trip points at ff 4 mV
   below VCM at worst. A second draw at ff (``signoff sim`` with
   ``--seed 2``, three samples, OTA, comparator and array extracted) read
   OUT's lowest level at 0.491 V with the new switch and 0.486 V with the
   old one, and the flip row, met in the configured draw at 4.98%, missed
   in both (4.0 to 6.5% and 5.2 to 7.1%, note 2.14). Open, listed in
   ``signoff/pending``: the comparator's offset, or the per-cycle offset,
   must shrink.

3 Logic
=======

3.1 Delay cell stops ngspice at ss
   ``dlygate4sd3_1`` has an hvt PMOS whose model fails a BSIM4 check (Dsub
   negative) at ss, -20 C. Fix: ``clkdlybuf4s50_1`` and ``clkdlybuf4s25_1``.

3.2 Inversion lost on the kit's functional models
   The kit's functional Verilog gives no gate delays, so the EN inverter and
   the EN delay switched at one instant and the inversion at each EN fall
   was lost. Fix: the counter bench uses timed models of the cells
   (``tb/cell_models.sv``).

3.3 Per-column logic over its budget
   The ripple counter with inversion needs a flip-flop, an inverter and an
   o21ai a stage, 36 transistors, so the column logic is 502 transistors
   against 400. Not fixed yet; every function is kept.

3.4 Counter inversion lost at ss
   At ss the low pulse that every stage clock takes at an EN fall lasted
   only 0.32 ns, the delay of one delay cell less an inverter, and a flop
   whose clock-low time is that short does not take its new D: the
   inversion left some bits as they were. This is a circuit fault, not a
   numerical one (it showed at 0.1 ns steps too). Fix: three delay cells
   on the delayed EN, about 1 ns at ff and 2.4 ns at ss; the column logic
   grows to 502 transistors.

3.5 Counter still miscounts in the channel
   In the sign-off run on a clean clone the tt run of the conversion bench
   lost bit 6 in its first conversion (count -64 against an ideal of 0),
   and one ff mismatch sample counted two for every pulse, stage 0
   toggling twice, although the Icarus benches and the 8+8-cycle
   ``logic_check`` deck counted right at every corner. The first cut
   blamed a race in the toggle stage or the time step; both were wrong
   (note 3.6).

3.6 Counter slips are trapezoidal ringing
   Settled logic nets changed sign from one time point to the next on
   nearly every step, by up to 45 mV, the mark of trapezoidal ringing. In
   the tt case bits 6 to 11 cleared inside one accepted step of 328 ps
   while stage 6's clock was falling and stage 7's had not risen; in the
   ff case stage 0 toggled back 47 ns after each toggle with clock, D and
   reset static, when the step fell from 500 to 50 ps at the next CLK
   edge. The same stretches counted right at 0.1 ns steps or under
   ``trtol=1``. Fix: every deck that holds kit logic integrates by gear
   (or ``trtol=1``), the conversion bench prints the counter's error
   against the applied decisions, and the transistor counter is held by
   ``logic_check`` and ``power``.

3.7 Gear alone lets a toggle flop slip
   Under ``method=gear`` at default tolerances the transistor counter still
   slipped at ff: in ``logic_check`` stage 0 toggled with its clock high on
   the CLK rise that followed a 2.3 ns step (65 for 64); in the
   all-transistor 64+64 conversion at ff sample 1 stage 0 toggled back
   about 47 ns after each 1-to-0 toggle, at the next clock edge (reset
   counts 72, 75, 89, 75, 75 against 58, 58, 59, 58, 58 applied decisions,
   final error 30). The same case at 16+16 cycles missed by 5 under gear
   and counted right under gear with ``trtol=1`` or with a 0.1 ns step.
   Fix: ``trtol=1`` in every deck that holds the transistor counter
   (``logic_check``, ``power``). Under it the 64+64 case at ff sample 1
   counted 0, 14, 28, 42 and 56, each equal to its applied decisions
   (``make conversion-transistors``, 1327 s a conversion).

3.8 Trapezoidal miscount in the long-carry bench
   With the default trapezoidal rule the 40 MHz long-carry pattern of
   ``logic_check`` read 71 for 64 at tt with a 5 ns step limit and 51 with
   a 2 ns limit. Fix: ``trtol=1``, which counted 64, -65 and 31 at tt, ss
   and ff and in three mismatch samples at each.

3.9 A loose charge tolerance lets a toggle flop slip
   Gear with ``chgtol=1e-13``, which the conversion deck first used for
   speed, made the transistor counter of the ``power`` bench miss by 1 at
   tt, 3 at ss and 1 at ff; at ff the count before the first inversion
   was off by 19, and equal slips in the two phases hid most of it in the
   final count. Fix: the default charge tolerance wherever the transistor
   counter runs; the ``power`` bench also holds the count before the first
   inversion to the reset phase's decisions.

3.10 Latches flip inside a time step at ff
   The conversion bench first ran gear with ``chgtol=1e-13``, 2.4 times
   faster than the default charge tolerance, with OUT at the end of phi2
   as close to a reltol 1e-4, 0.2 ns reference as the default (2.2 against
   2.0 mV over 8+8 cycles at tt). Checks of the stored decision then
   showed, at ff sample 1 (five inputs, 660 decisions): the comparator's
   SR latch flipping at the strobe's fall 29 times, so DEC in phi2
   differed from the comparator's decision 29 times, and DEC moving while
   phi2e was high 13 times, each inside one step with every input of the
   latch still. The counts stayed within a count of ideal, since the loop
   and the counter follow DEC. The same case under default gear gave 3 DEC
   moves while phi2e was high and no wrong decision; gear with
   ``trtol=1`` gave none of either and the same five counts (0, 14, 28,
   42, 56) at 272 s a conversion against 125 s; a looser reltol (2e-3)
   gave 42 moves and saved no time. Fix: default gear in the conversion
   deck, rows ``decision_slips`` and ``wrong_decisions`` at every corner
   and sample; the remaining flips of default gear are open. With the drawn
   blocks extracted (CI run of commit 313b57a) the latch flipped 1 or 2
   times in each ff sample and none at tt or ss, and in ff sample 2 DEC
   once differed from the comparator's decision (``wrong_decisions`` 1),
   while the count still equalled the applied decisions; open.

3.11 RC delay stage gaps spread by the restoring inverter
   The first RC stage restored its ramp with a minimum inverter of one
   PMOS flavour. Its threshold sat 7.6% below half the supply at ss,
   -20 C, 1.62 V, and its output took 1.05 ns at ss against 0.21 ns at
   ff to cross, so the gaps spread from 1.71 ns at ff to 3.66 and 3.77 ns
   at ss (``phases`` with 50 fF loads). Fix: the restoring inverter is
   three times wider, with a standard and a low-Vt PMOS in parallel,
   whose thresholds move in opposite ways over process and temperature:
   its threshold stays within 1.5% of half the supply at tt, ss and ff,
   and the gaps read 1.19 to 2.33 ns inside the channel over tt, ss and
   ff with three mismatch samples each.

3.12 Logic bench reads unknown levels at time zero
   The logic bench saw x on the DAC select in the first phi2. Cause:
   RESET_B started low with no edge, so the sequencer's asynchronous
   reset did nothing until the first clock. Fix: the bench and the reset
   test drive RESET_B low at 1 ns, and the logic bench checks phi2 only
   after the release; the sequencer log run does the same.

3.13 Unknown-level check of a concatenation in Icarus
   The logic bench reported CMP and DEC unknown while both were 0.
   Cause: in Icarus 13, $isunknown of a concatenation returns 1 for known
   bits; single bits and vectors read right. Fix: the check reduces with
   XOR and compares against x.

3.14 Known answers of the ideal count passed in another order
   The logic bench's first known-answer checks of its ideal count failed
   (5 failures): the reset and signal levels were passed in the other
   order from the function's. Fix: the order corrected; the known answers
   thus catch a wrong ideal count.

3.15 Conversion and counter runs over their CPU budget
   After the RC phase generator a 64+64 conversion still took 141.6 to
   200.8 s of one idle core against 90, and the whole of .ci/run 256.9
   CPU-minutes against 200. ngspice's own count of one 8+8 conversion at
   tt (rusage all) gave 24.0 s of analysis, 17.2 s of it in loading the
   devices, for 5430 time points and 26.6k iterations: the cost is the
   devices' evaluation, not the matrix. Looser absolute tolerances
   (abstol 1e-10, vntol 1e-5), gear order 3 and a lower iteration limit
   changed nothing. Device bypass, which skips a device whose terminal
   voltages moved by less than the tolerances, gave 18.3 and 19.5 s
   against 22.6 and 27.3 s side by side with the same time points, and
   174 against 221 s for a logic_check run at ss with the same counts.
   On the full five-input runs of commit 498b073 (tt and ss sample 3) the
   counts and decisions stayed, and the figures that hang on the decision
   sequence moved as a different sequence moves them: the flip error at
   ss sample 3 from 3.48 to 0.15%, the least OUT from 0.4765 to 0.4819 V,
   the offset from 34 to 53 uV. Kept in the conversion and logic_check
   decks; the budgets stay open (pending list).

   Where the time goes, on 8+8 cycles at tt with one input (commit
   87e9961, rusage all): 24.2 s of analysis, 15.6 s of it loading the
   devices, 4.6 s factoring, 1.4 s solving and 0.7 s in the truncation
   error, for 26.7k iterations over 3937 accepted and 1374 rejected
   points. Every rejection is the truncation error's: limits of 20 and 50
   iterations gave the same counts. A clocked cycle takes 138 to 173
   points whether EN is high or not, about 110 of them in the 6 ns after
   the two clock edges, where the phases, the switch drivers, the
   comparator, the decision latch and the hold latch switch one after
   another; an unclocked warm-up cycle takes 20. Loading costs about
   2.4 us a transistor an iteration over 238 transistors, and no block
   sets the points: an ideal OTA, a behavioural comparator or an ideal
   pixel in place of the block (measurements only) gave 25.2k, 28.0k and
   26.8k iterations, the schematic comparator or OTA in place of the
   extracted one 27.3k and 27.0k. A behavioural clock with the pulse
   source's shape but none of its breakpoints took 20.1k, and stepped
   over edges: phi2e fell 1 ns early and the decisions changed. A 20 ns
   largest step in place of 5 ns saved 3%.

   The truncation-error factor (trtol, 7 by default) cuts the iterations
   to 24.3k, 22.0k and 16.7k at 10, 14 and 20, but the figures move with
   it. On full five-input runs at tt, and at ff and ss with the mismatch
   of sample 1, three runs sharing the machine, the counts, decision
   checks and pin checks stayed; at 14 (122.5, 104.9 and 119.9 s a
   conversion against 177.9, 154.6 and 155.9) the residues moved by
   0.2 mV at tt, 2.5 mV at ff and 12 mV at ss, where the offset went from
   55 to -4 uV; at 20 (108.5, 103.8 and 110.7 s) by 3, 4 and 22 mV, and
   ff compared 664 decisions against 669. The default is not converged
   either: one tt input at trtol 1 gave residues of 0.1932 and -0.2039 V
   against 0.1989 and -0.2099 V, and an offset of 729 against 755 uV, at
   270 against 146 s. The deck keeps default gear.

4 Layout
========

4.1 Comparator slow at ss when drawn
   The first drawing decided in 7.0 ns at ss against 5 ns (schematic 2.1
   ns). The XA and XB tracks ran nearly the whole width of the StrongARM
   row, since the cross-coupled PMOS gates sat at its ends, about 7.3 fF
   each; and the preamp loads, drawn to the schematic's 140 um of the
   generic poly model, extracted as the 0.35 um model, 22% higher, which
   lifted PA and PB. An uneven first routing of XA and XB also made the
   latch decide one way every cycle (20 wrong decisions at tt). Fix: the
   schematic takes the 0.35 um model at 118 um; the latch pairs sit beside
   the axis with XA and XB on short, equal tracks between VSS shields.
   The extracted comparator now decides in 1.29, 3.99 and 0.79 ns at tt,
   ss and ff with no wrong decision (``signoff run signoff/comparator.toml``
   on the extracted layout, CI run of commit 49160e0).

4.2 OTA phase margin and settling when drawn
   With the OTA extracted, the channel's phase margin fell from 61.4 to
   58.8 degrees at ff and settling took 44.6 ns at ff (``ota_loop`` and
   ``settling``, ``signoff sim`` at tt, ss and ff). The fold nodes carried
   47 um2 of junction a side, the sinks' drains drawn with 0.6 um of
   diffusion on the 0.40 um lane grid, and 37 fF of wiring. A larger load
   on OUT alone restored the margin but left settling at 40.0 ns at tt,
   where the error decayed over about 20 ns after the ring: the PMOS
   cascode bias line, driven by a 3 uA weak diode and unbypassed, took
   the kick of OUT through the cascodes' gate-drain capacitance. Fix: the
   fold diffusions at the least contacted length (31 um2 a side), 0.75 pF
   on OUT (0.55 before), and 9 uA in the cascode bias diode. Extracted:
   phase margin at least 61.06 degrees, settling 35.3 to 38.2 ns, gain at
   least 66.16 dB, noise at most 56.2 uV (``signoff sim`` of each bench
   at tt, ss and ff).

4.3 Layout rule misses on the first drawings
   The capacitor array's tap ring left a 0.25 um gap at its corners
   (difftap.3 in KLayout and Magic); its stripes now overlap. The OTA's
   first drawing failed Magic's latch-up rules LU.2 and LU.3, since the
   pair, cascode and sink rows had taps only at their ends; tap stripes
   with a contact on every lane now run in four of its channels.

5 Flow
======

5.1 Kept delay cells routed without supplies
   dont_touch was set before the power grid, and global_connect skips
   dont_touch cells (ODB-0383): the delay cells and the enable inverter
   were routed with VPWR, VGND, VPB and VNB on no net, and the flow still
   passed. Fix: flow/keep.tcl ties the supply pins before dont_touch and
   checks them; flow/report.tcl fails the flow on any unconnected supply
   pin.

5.2 DACN failed setup by 1.9 ns
   DACN = PHI1 + PHI2 ~DEC, so an output delay against phi2 timed the phi1
   phase itself as data. Fix: a commented false path from the PHI1 and
   PHI2 ports to DACP and DACN; the decision's path to them stays timed,
   and the phase edges are the phase generator's (``phases`` bench).

5.3 Setup slack of a borrowing latch read 0.0000
   OpenSTA gives a latch that borrows time a slack of 0 (the decision
   latch borrows 4.75 ns), so the row would pass with no margin shown.
   Fix: the report takes the latch's margin as its largest borrow less
   the borrow taken, 18.8 ns at the slow corner.

5.4 Slack report crashed the flow
   report_checks inside a loop over find_timing_paths freed the path ends
   being looped over (signal 11), and with_output_to_variable runs its
   body in its own scope. Fix: the path ends are read out first and the
   command is built as a list. This OpenROAD names corners scenes and has
   no sta::find_corner; worst_slack -corner serves.
