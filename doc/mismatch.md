# Mismatch

`make mismatch` runs the pulse and channel benches over 30 fixed-seed mismatch samples at tt on the drawn
core (runs/mismatch.toml: preamp and shaper extracted, the other blocks schematic), with the limits of the
specification and of the project's own rows. The pulse bench picks the best trim code of each sample.
The figures below come from that run.

| figure | range over 30 samples | sigma | limit | samples outside |
|---|---|---|---|---|
| gain (mV per 1000 e) | 7.40 to 7.88 | 0.12 | at least 4 | 0 |
| peaking time (ns) | 32.7 to 34.8 | 0.39 | 18 to 36 | 0 |
| tail (%) | 0.01 to 0.32 | 0.08 | at most 8 | 0 |
| best trim code | 3 in every sample | | | |
| linearity from 2,500 to 50,000 e (%) | 1.47 to 2.89 | 0.32 | within 2 (project) | 13 |
| output baseline (mV) | -28.2 to +30.0 | 14.1 | within 10 (project) | 12 |
| hits for four 25,000 e pulses | 4 in every sample | | 4 | 0 |
| READY after the release (us) | 1.837 | | at most 2 | 0 |
| active power (mW) | 1.64 to 1.83 | 0.053 | at most 1.8 (nominal tt) | 3 |
| baseline at READY against the end of the record (mV) | -0.31 to -0.05 | 0.07 | at most 2 | 0 |

Every row of the specification holds in every sample. The output baseline spreads by 14 mV rms, half the
28 mV of the first channel because the postamp's gain is lower, and the threshold bench's 8 samples at
each corner agree (12 to 14 mV). The chip's threshold DAC must cover about plus and minus 45 mV of offset
beside the 38 mV threshold. The linearity row, met at nominal tt with 1.9 %, is missed in 13 samples,
because the shaper's expansion leaves little margin.

The channel bench's baseline step is not usable under mismatch. It compares the baseline at READY with
the operating point of the awake core, and that operating point is a second ngspice run, which draws its
own mismatch: the two baselines correlate by -0.01 over the samples, and the printed step ranges from 0.9
to 51.7 mV. The last row above therefore takes the final baseline from the mean of the record's last
0.4 us (1.6 to 2 us after the fourth pulse), computed from the run's records. The locked wake_baseline
row has no mismatch samples, so CI is not affected.

The active power spreads by 3 % rms about 1.73 mW, and 3 of the 30 samples draw more than 1.8 mW (1.811
to 1.830 mW). The preamp's 1.05 mA tail is mirrored from four unit fingers (MPREF); from one finger, the
run before this one spread the power by 5 % rms, with 5 samples over 1.8 mW (doc/design_notes.md). The
power row is judged at nominal tt only.
