=========================
ourcolsd design failures
=========================

.. ---------------------------------------------------------------------------
.. failures.rst  --  failures met in design, with cause and fix
.. ---------------------------------------------------------------------------

Each note gives what failed, its cause and the fix that was made.

1 Benches
=========

1.1 Conversion deck far over its CPU budget
   At ``reltol=1e-4`` thirty cycles of the channel took 170 s, about 760 s a
   64+64 conversion against 150 s. The tight tolerance tripled the time
   points and each costs about 15 ms with the logic cells. Fix: the default
   ``reltol`` (1e-3), which gave 0.7 s a cycle.

1.2 Settling figures computed from deck measures
   ``.meas`` results of the deck are not vectors of the ``.control``
   section, so ``let band = ... v_final`` failed. Fix: all measures of the
   settling bench run inside ``.control``.

1.3 Loop gain flat at 14 dB in phi2 and hold
   The DC path across Cf was a 1 TOhm resistor, which ngspice's gmin of
   1 pS swamps: the OTA input sat at half the output and the OTA was out
   of its operating point. Fix: a 1 MH inductor sets the DC point in the
   loop and noise benches, and is open at every analysed frequency.

1.4 Noise of the transfer read 332 uV a cycle
   ``V(out,vg)`` includes the thermal noise of the switches in series with
   Cf, which reaches tens of GHz and is never held on Cf. Fix: the noise
   bench reads the voltage across the Cf plates.

1.5 Comparison signs in ``.control``
   ``<`` and ``>`` in ``let`` and ``if`` are taken as redirection, so
   ``let bit = a > b`` wrote a file. Fix: ``lt`` and ``gt``.

2 Circuits
==========

2.1 Input pair out of headroom with standard PMOS
   ``pfet_01v8`` needs about 1.0 V of |Vgs| at gm/Id 16, which does not fit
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
