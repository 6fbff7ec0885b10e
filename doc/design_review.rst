Design review
=============

The plan was reviewed before any circuit existed, by calculation against its own transfer function, and
again later by reading the plan and the specification. Each finding below has the case that showed it, the
fix that went into the design, and the bench or run that covers it. Where the covering part is not built
yet, the row says so and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the tail-cancelling zero the series noise stays flat from 1/Tp to 1/Tin, so the CR-RC weights
       under-counted it by 2.5 and the plan gave 1400 to 1750 e at tt.
     - serious
     - Two real poles of about 5 ns in the postamp, Tin 4 ns, Tp 15 ns, 20 ohm of rppd, every noise line
       weighted through Z(s).
     - ``noise`` bench at every corner (``enc`` row); model test of the weights pending with the model.
   * - R2
     - 5 mS from 150 uA needs gm/Id of 33, above what the kit reaches, and the folding devices' noise and
       the pair's gate capacitance were missing.
     - serious
     - Input pair at 1.0 mA with gm/Id of 20 or less, en at most 1.75 nV/rtHz with the folding devices,
       at most 6.0 pF at IN.
     - ``noise`` bench, which prints each block's share and the largest devices.
   * - R3
     - IN floated in power-down and reached a clamp within a millisecond of 10 nA leakage, so READY would
       rise over a saturated shaper.
     - serious
     - IN and VREF are held at VSS while BIAS_EN is low; while RUN is low IN is tied to VREF, which a
       30 uA follower drives.
     - ``channel`` bench, and ``channel_clamped`` (PAD starting at VDD + 0.5 V with 10 nA of leakage),
       run by hand with ``signoff sim``: READY at 1.437 us, baseline step 0.07 / 0.17 / 0.55 mV at tt /
       slow_cold / fast_hot and four hits, the same as from a clean start.
   * - R4
     - VREF noise enters like the input pair's. Unfiltered it costs thousands of electrons, and a slow
       filter leaves VREF wrong at READY.
     - serious
     - A 3 Mohm rhigh and 12 pF filter, bypassed while RUN is low, so VREF is charged before the filter
       starts to act.
     - ``noise`` bench (bias share) and the ``wake_baseline`` row.
   * - R5
     - A high-impedance folded-cascode output and the IN pole gave two low poles and about 1 degree of
       phase margin.
     - serious
     - The transconductor drives the follower's gate through a resistive load, flat to above 1 Grad/s, so
       the IN pole dominates.
     - ``preamp_loop`` bench with the strip, rppd, clamps and the shaper as load (``preamp_stability``).
   * - R6
     - The cancelled pulse undershoots, so a signed tail under a lone max would pass code 7 at -11 %.
     - serious
     - Tail, baseline step and model error are magnitudes; the best code has the smallest magnitude.
     - ``pulse`` bench; ``tests/test_waveform.py`` checks the tail with both signs and the choice in both
       orders.
   * - R7
     - Gain and ENC must hold on the extracted core, but the layout configurations carried one row each.
     - serious
     - Once drawn, the preamp and shaper get their layout keys in the models configuration.
     - Pending with the layout.
   * - R8
     - An undegenerated postamp compresses 4 % and a weak-inversion gm3 19 % at 25,000 electrons, which
       a linear model can't follow.
     - serious
     - gm3, gm4 and the postamp are linearised; the model takes each block's DC curve.
     - ``compression_pct`` of the ``pulse`` bench; ``model_agreement`` pending with the model.
   * - R9
     - Tin goes as 1/(A gm_cg), so fixed weak-inversion biases make it follow T squared, from 0.64 to 1.57
       times nominal.
     - serious
     - Every time constant must hold within 20 %; the two biases of Tin must not both follow 1/T.
     - ``peaking`` and ``enc`` rows at every corner.
   * - R10
     - 10 nA of leakage moves the output by A_post R_dc x 10 nA, not by under 1 mV.
     - minor
     - The expectation is about 2.3 mV at tt, absorbed by the threshold setting.
     - ``channel_clamped`` carries 10 nA through power-down and the pulses; the leakage-only shift of the
       baseline is not yet printed on its own.
   * - R11
     - White current noise at PAD alone crosses a threshold about three times less often than the real,
       mostly series, noise.
     - minor
     - Seeded series and parallel sources sized from the .noise split of the same run; the injected rms
       is printed beside the .noise rms.
     - ``threshold`` bench.
   * - R12
     - A fault on a sampled row reruns 24 runs, and the analog configurations were not counted.
     - minor
     - Faults only on single-run rows; CI time recorded in the README.
     - ``[[fault]]`` entries on ``pulse`` and the loop benches.
   * - R13
     - Trim code 0 left 4.6 % for switch resistance at slow_cold.
     - minor
     - The codes cover 0.61 to 1.80 times the nominal Rtc.
     - ``trim_code`` chosen by the ``pulse`` bench at slow_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - While RUN is low the open-loop preamp lifts the follower's gate, pushes tens of uA into the VREF
       buffer and moves the filter capacitor. After RUN, IN follows the slow decay and the baseline is off
       by about 3 mV at READY, which an 8 us record hides.
     - serious
     - The follower is switched off while RUN is low, and the VREF filter is bypassed during that time so
       the capacitor holds the buffer's own level when RUN rises.
     - ``wake_baseline`` row. At tt the baseline at READY (-9.82 mV) agrees within 0.01 mV with the
       awake operating point of the pulse deck at the same trim code, so the end of the record hides no
       slow settling there.
   * - S2
     - A HIT output stuck high passes both threshold rows when a hit is read as a level.
     - serious
     - A hit is a rising HIT edge from low within 200 ns of the pulse; HIT high at the start of the quiet
       span counts as a toggle.
     - ``threshold`` and ``channel`` benches; ``tests/test_threshold.py`` holds the stuck-high case.
   * - S3
     - With the 200 ns zero fixed, series ENC goes as T^-1.5, so time constants 20 % fast at fast_hot
       raise ENC by 40 % and break the limit.
     - serious
     - The shaper's transconductors are biased so that its time constants do not run fast at fast_hot:
       the peaking time is 28.1, 30.0 and 28.6 ns at tt, slow_cold and fast_hot.
     - ``enc`` row: 974 e at fast_hot, 3 % under the limit.
