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

Review of the built channel
---------------------------

The release with the drawn preamp and shaper was read as netlists and records, its figures were rerun,
held-back decks were run against it, and CI was run from a clean clone in a folder whose path has
capital letters.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ngspice lowercases a ``.model`` line, so the d_cosim path named no file in a checkout with
       capitals: READY never rose, and the slow_cold channel run hung until signoff's time-out.
     - serious
     - The command benches link the sequencer's image into the run folder under a lowercase name and
       give that name. A missing image fails before ngspice starts, and a run whose output reports
       mismatched co-simulator counts is stopped at that line and fails, because d_cosim can hang after
       it.
     - ``tests/test_cosim.py`` runs the sequencer from a folder with capitals, and plants a missing
       image and an image without the sequencer; the clean-clone CI run is made in a folder with
       capitals.
   * - V2
     - The postamp's gain is 3.7 where the specification asks for a gain near 8.
     - serious
     - The postamp at a gain near 8.6, with the shaper's swing halved (gm3 and Cf up together), so the
       channel's gain stays near 7 to 8 mV per 1000 electrons. ENC rose by 9 to 11 % rather than the
       4 % expected, and the enc row still holds.
     - The project's ``postamp_gain`` row (7 to 9), with the ``enc``, ``linearity`` and
       ``output_baseline`` rows; ``make mismatch`` for the baseline's spread.
   * - V3
     - Under mismatch the wake baseline compared two chips: the awake point was a second ngspice run
       with its own draw.
     - moderate
     - The channel bench takes both figures from one run; the final baseline is the mean of a quiet
       window 2.9 us after the last pulse.
     - ``wake_baseline`` row; ``tests/test_channel.py``; ``make mismatch``.
   * - V4
     - The noise bench named devices as the merged extraction did (x0, x592).
     - moderate
     - ``layout/merge.py`` gives each extracted device the schematic's name of its one twin.
     - The noise bench's device list; ``tests/test_merge.py``.
   * - V5
     - Power-down current was 2.04 uA at fast_hot against the 2 uA stretch row.
     - minor
     - The Widlar cells open their source resistors in power-down.
     - ``power_down_current`` row.
   * - V6
     - The datasheet gave ENC against strip capacitance but not the peaking time, which grows with it.
     - minor
     - The datasheet's plot carries the 2,500-electron peaking time at each strip capacitance.
     - ``make datasheet``.
   * - V7
     - Peaking came from the 25,000-electron pulse and ENC from the 2,500-electron pulse, so a load that
       follows the signal could flatter both.
     - moderate
     - The pulse bench prints the small pulse's own peaking time.
     - The project's ``peaking_small`` row, 18 to 36 ns.
   * - V8
     - The overload deck took its peak on the recovery at slow_cold.
     - minor
     - It takes the pulse's own maximum, within 1 us of its start.
     - ``make special``.
   * - V9
     - The documents never said that a pulse of N electrons carries 10 N in all; read as whole
       charges, they promise ten times the signal.
     - moderate
     - The datasheet's operating conditions define the strip signal.
     - ``doc/datasheet.md``, ``README.md``.
   * - V10
     - The preamp's MNP and MNL and the shaper's M2T had the middle of their diffusion more than 20 um
       from a substrate tie (LU.b); the kit's deck asks only that each diffusion touch a tie's reach.
     - moderate
     - Each is drawn as two units with a tie between.
     - ``tests/test_latchup.py`` (layout/latchup.py on both cells, and the tail drawn whole again).

The noise-closure plan was then reviewed once by reading and calculation. N1 to N5 are its findings, each
fixed in the plan before any of its levers was tried.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A wider input pair does not lower the noise: its induced gate noise grows as Cgg^2/gm. At
       1600 um instead of 800 um (schematic, fast_hot) the pair's own noise was unchanged and the
       channel's ENC rose from 1216 to 1261 e through the slower loop.
     - serious
     - The lever was dropped and the pair stays at 800 um.
     - The comparison of 800 and 1200 um in ``doc/design_notes.md`` (1023 and 1018 e at fast_hot);
       the pair's share in ``doc/noise_budget.md``.
   * - N2
     - Scaling gm3 and Cf down again saturates gm3 at 25,000 electrons, the pulse that sets gain, tail
       and trim.
     - serious
     - The lever was dropped. gm3 and Cf went up instead, with the postamp's gain (V2).
     - The pulse bench's linearity at 50,000 electrons, in the ``linearity`` row at every corner.
   * - N3
     - The postamp at a gain of 8 breaks swing, offset or noise unless the shaper gives way: at 16.6 mV
       per 1000 electrons a 50,000-electron pulse would ask 0.83 V of a 0.71 V range.
     - serious
     - The shaper's swing halved and the channel's gain kept near 8 mV per 1000 electrons; the trade
       decided with figures (V2).
     - The ``postamp_gain``, ``enc``, ``linearity`` and ``output_baseline`` rows; ``make mismatch``.
   * - N4
     - The follower at half its current would return a 1,000,000-electron charge too slowly (1.91 us at
       slow_cold already) and carry a 25,000-electron pulse at 80 % of its bias.
     - serious
     - The lever was dropped; the follower keeps its current.
     - ``make special``: the overload case at tt, slow_cold and fast_hot, recovery within 2 us.
   * - N5
     - More sink degeneration and a tail that rises with temperature take the fold sinks out of
       saturation at fast_hot.
     - serious
     - The sinks lost their degeneration when MNS1 became an input device (C4); their margin over
       Vdsat is held at 50 mV or more.
     - The front_op bench at the operating point and the project's ``fold_sink_margin`` row; the
       crossings.

Review of the current-reuse preamp
----------------------------------

The change that closed the ENC row (MNS1 AC-coupled to IN as a second input device, with its bias and
filter changes) alters the topology of the preamp's transconductor, so it had its own review before it
was drawn: a separate review pass, with no part in the change, read, calculated and simulated the
changed netlists. C1 to C7 are its findings, C8 a later one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow_cold the channel did not wake: VCAS was 0.16 V instead of 0.575 V at RUN (2 pF charged by
       1.9 uA), D rose to VDD, G1 was released at 1.10 V and the output sat at +683 mV at READY.
     - serious
     - Filter capacitors of 0.6 pF (the tail's 1.2 pF), the cascode bias at 5 uA, bypass switches and
       G1's transmission gate 4 um wide.
     - ``wake_baseline`` and ``function`` rows at slow_cold.
   * - C2
     - The wake step was -2.83 mV at fast_hot: the filters were released before their generator nodes
       settled, and at tt G1 lagged D through its 0.5 um gate.
     - serious
     - As C1.
     - ``wake_baseline`` row at every corner; the crossings.
   * - C3
     - The channel bench read 1.7997 mW at tt, and 2 of 8 mismatch samples exceeded 1.8 mW.
     - moderate
     - C2's fix brings the bench to 1.77 mW; the spread of the tail mirror stays.
     - ``power`` row; ``make mismatch``, with the samples over 1.8 mW listed in ``signoff/pending``.
   * - C4
     - MNS2 was 19 mV into triode at fast_hot (41 mV at ff, 1.14 V, 85 C), against the earlier rule
       of Vdsat + 50 mV for the fold sinks. With D one Vgs above VSS, RL carried 18 uA from GATE to D,
       so the branches split 2 to 1 and IN sat 6 to 10 mV below VREF.
     - moderate
     - VCAS one denser Vgs above VPC (MNCB 2 um), and MP4 carries 18 uA more than MP3.
     - The front_op bench and the project's ``fold_sink_margin`` row at the three corners (55 mV at
       fast_hot, the least); the crossings.
   * - C5
     - The linearity figures missed the project's 2 % row (+9.7 % at slow_cold) without comment.
     - moderate
     - Listed in ``signoff/pending`` with the figures of this release.
     - The project's ``linearity`` row.
   * - C6
     - Power-down current rose to 5.3 uA at fast_hot through the 160 um Widlar devices.
     - minor
     - Their source resistors open in power-down.
     - ``power_down_current`` row.
   * - C7
     - MPT's own channel noise is about 240 e, 9.5 % of the noise power, beyond the reach of its gate
       filter.
     - minor
     - RTS, rppd, degenerates MPT's source: MPT and RTS now carry 3.3 to 4.7 % of the noise power
       (doc/noise_budget.md).
     - ``enc`` row; the noise bench's device list.
   * - C8
     - At 85 C the pulse peaked at 37.7 ns (tt, 1.14 V) and 41.0 ns (ss, wcs); the corners hid
       it.
     - moderate
     - Follower mirror cascoded on MNIB, fold re-biased: ss still 37.8 ns.
     - ``peaking_hot`` row; ``signoff/pending``.
