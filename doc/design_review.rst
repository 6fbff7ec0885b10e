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
     - ``channel`` bench, and ``channel_clamped`` (PAD starting at VDD + 0.5 V with 10 nA of leakage,
       against an awake point with the same leakage), run by hand with ``signoff sim`` on the drawn
       core: READY at 1.837 us, baseline step 0.16 / 0.10 / 0.32 mV at tt / slow_cold / fast_hot and
       four hits, the same as from a clean start.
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

Review of the first channel on transistors
------------------------------------------

The first channel was reviewed again from its netlists and records, and its rows were remeasured as the
field measures them. The revised noise budget got one more pass by calculation. The fixes below are in
the benches and the circuit; figures are those of the last sign-off run, listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``setplot noise2`` after each ``.noise`` went back to the first analysis, so all eight codes
       printed code 0's noise and fast_hot read 974 e instead of 1020 e.
     - serious
     - Each code's integrated plot is printed right after its own ``noise``, and the ENC of every code
       is printed beside the best one.
     - ``noise`` bench (``enc_e_code0`` to ``enc_e_code7``); ``tests/test_noise_bench.py`` gives eight
       codes eight different noise files and checks that each code reads its own.
   * - L2
     - Peaking was taken from the output's 1 % point, about 7 ns after the strip current starts, so
       slow_cold's 37.5 ns read as 30.0 ns.
     - serious
     - ``peaking_ns`` runs from the start of the strip current.
     - ``peaking`` row; ``tests/test_waveform.py`` holds a pulse whose 1 % point lies 4 ns after its
       start.
   * - L3
     - With the measures mended the first channel missed ENC at fast_hot (1091 e) and peaking at
       slow_cold (37.5 ns).
     - serious
     - Front end redesigned along the lever table; five attempts are recorded in
       ``doc/design_notes.md``. With the constant-load discriminator (L4) ENC is 1028, 883 and 1155 e
       at a peaking time of 33.6, 34.9 and 35.5 ns, so the ENC row is open; five more attempts on the
       postamp's poles are recorded.
     - ``enc`` and ``peaking`` rows at every corner; ``enc`` is listed in ``signoff/pending``.
   * - L4
     - The gain grew 13 % from 2,500 to 50,000 electrons through the discriminator's state-dependent
       input capacitance on the postamp's loads.
     - serious
     - A discriminator with NMOS followers on its four inputs (30 to 36 fF, within 2.4 fF over its
       states) and a 330 fF cap_cmim on each postamp output. The constant load showed that the old
       one had flattered ENC and peaking (``doc/design_notes.md``), so the ENC row is now missed at
       tt and fast_hot. The shaper's own expansion (gm3's pair, the follower's gm) remains.
     - The project's ``linearity`` row at every corner: 1.9, 15.5 and 1.4 % at tt, slow_cold and
       fast_hot, so slow_cold is open and listed in ``signoff/pending``.
   * - L5
     - The output baseline sat at -10 to -33 mV. The Rtc return follower did not copy REF (its
       replica diode ran at another current and hung from a copy of REF), and gm4's cascode K4A sat
       in triode under a 2u/2u mirror diode.
     - moderate
     - The replica PMOS hangs from REF itself at the follower's current density, and the gm4 mirror
       is W/L 4. The shaper's remaining 0.2 to 3.1 mV of OUT against REF is centred by a 1.8 %
       shorter RL1 in the postamp.
     - The project's ``output_baseline`` row at every corner (2.3, 6.5 and -0.7 mV); the threshold
       bench prints ``baseline_mv`` for each mismatch sample (sigma 12 to 13 mV at the three
       corners).
   * - L6
     - The wake baseline's final value was the end of an 8 us record, 1.9 us after the last pulse.
     - moderate
     - The channel bench runs an operating point of the awake core and holds the baseline at READY
       against it.
     - ``wake_baseline`` row; ``tests/test_channel.py`` puts a residual at the end of the record.
   * - L7
     - Code 7, the last, was the best code at fast_hot.
     - minor
     - Rtc is 34 k plus 26 k per code, so the best codes are 1, 3 and 6 at slow_cold, tt and
       fast_hot.
     - ``trim_code`` of the pulse bench at every corner and crossing.
   * - L8
     - ``.ci/run`` stopped when make or iverilog was missing.
     - minor
     - It installs both with apt, and names the tools that come with the machine's EDA image.
     - A fresh-clone CI run.
   * - P1
     - ENC divided .noise by the 25,000-electron gain, 11 % above the small-signal gain.
     - serious
     - ENC divides by the peak of a 2,500-electron pulse at the same code, in the same deck.
     - ``enc`` row; ``tests/test_noise_bench.py``.
   * - P2
     - The speed cost of noise was worked as T^-1.
     - serious
     - Series power scales as T^-3; every attempt was judged by simulation at the best code.
     - ``enc`` and ``peaking`` rows.
   * - P3
     - The lever table did not reach its target.
     - serious
     - Measured: every lever lies on one line of about 3 to 4 % ENC per ns at fast_hot, and the
       design lands near 985 e at fast_hot on the schematic, not 950 e.
     - ``enc`` row; the attempts in ``doc/design_notes.md``.
   * - P4
     - cap_cmim's spread of 10 % moves the peaking time by about 8 %.
     - serious
     - The crossings are run and recorded; the shaper's gm3 now tracks temperature so slow_cold no
       longer sets the peaking row.
     - ``make crossings``, ``doc/crossings.md``.
   * - P5
     - A pair current that rises with temperature starved fixed fold sinks.
     - serious
     - The fold sinks form a mirror on the cascode branch, so they follow the pair at every corner.
     - ``preamp_stability`` and ``enc`` rows at every corner.
