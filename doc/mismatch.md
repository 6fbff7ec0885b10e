# Mismatch

`make mismatch` runs the pulse and channel benches over 30 fixed-seed mismatch samples at tt on the drawn
core (runs/mismatch.toml: preamp and shaper extracted, the other blocks schematic), with the limits of the
specification and of the project's own rows. The pulse bench picks the best trim code of each sample.
The figures below come from that run of this release (52 minutes on 4 cores, beside other runs); sigma is
the standard deviation of the 30 samples.

| figure | range over 30 samples | sigma | limit | samples outside |
|---|---|---|---|---|
| gain (mV per 1000 e) | 6.33 to 6.71 | 0.09 | at least 4 | 0 |
| peaking time, 25,000 e (ns) | 30.2 to 31.3 | 0.32 | 18 to 36 | 0 |
| peaking time, 2,500 e (ns) | 30.7 to 31.9 | 0.33 | 18 to 36 (project) | 0 |
| tail (%) | 0.34 to 0.78 | 0.10 | at most 8 | 0 |
| best trim code | 3 in every sample | | | |
| linearity from 2,500 to 50,000 e (%) | 0.37 to 1.09 | 0.19 | within 2 (project) | 0 |
| output baseline (mV) | -62.6 to +54.5 | 25.4 | within 10 (project) | 22 |
| hits for four 25,000 e pulses | 4 in every sample | | 4 | 0 |
| READY after the release (us) | 1.837 | | at most 2 | 0 |
| active power (mW) | 1.63 to 1.80 | 0.037 | at most 1.8 (nominal tt) | 0 |
| baseline at READY against its final value (mV) | 0.40 to 0.85 | 0.12 | at most 2 | 0 |

Every row of the specification holds in every sample, and so does the project's linearity row. The
baseline at READY is read against the final baseline of the same run, 2.9 us after the last pulse,
so both figures come from one mismatch draw.

The output baseline spreads by 25 mV rms: the shaper's offset and the postamp's own both reach the
output multiplied by the postamp's gain of 7.7. That is about 3,900 electrons rms at 6.5 mV per
1000 e. The threshold is set above the measured baseline, so no sample misses a pulse or toggles, but
the chip's threshold DAC must cover about plus and minus 80 mV of offset beside the threshold. The
project's row of plus and minus 10 mV, which holds at nominal corners, is missed in 22 samples and stays
listed.

The active power spreads by 2.2 % rms about 1.68 mW, and no sample exceeds 1.8 mW (the highest is
1.798 mW).
