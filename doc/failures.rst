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
   holds, since the counter counts the applied decisions. Not fixed yet:
   the strobe must come after the OTA has restored OUT, or the hold load
   must be connected after the decision.

2.6 OUT-side transmission gates weak at ss
   At ss, 1.62 V, -20 C a standard PMOS in the Cf transmission gates nearly
   turned off near 0.95 V, which put a pole inside the loop and an overshoot
   above the swing. Fix: lvt PMOS, w = 24 um, l = 0.35 um.

2.7 Integrator settling at ss
   The step of a Vr settles in 56 ns at ss against 40 ns. The cascode bias
   line of the OTA was kicked by the output swing and recovered through a
   2.5 uA diode; tripling that current took 64 ns to 56 ns. A tail of about
   10 ns on VG and the top plates remains, its cause not yet found.

2.8 Noise of the phi2 transfer
   The estimate is 87 uV at tt against 60 uV. The folding current sinks give
   about 60% of the transfer term; narrower sinks lowered the noise but took
   the ff gain to 56.5 dB at OUT = 0.475 V. Not fixed yet.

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
   and sample; the remaining flips of default gear are open.

