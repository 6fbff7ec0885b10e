# Mismatch

`make mismatch` runs the pulse and channel benches over 30 fixed-seed mismatch samples at tt on the drawn
core (runs/mismatch.toml: preamp and shaper extracted, the other blocks schematic), with the limits of the
specification and of the project's own rows. The pulse bench picks the best trim code of each sample.
The figures below come from that run of this release (46 minutes on 4 cores, beside other runs); sigma is
the standard deviation of the 30 samples.

| figure | range over 30 samples | sigma | limit | samples outside |
|---|---|---|---|---|
| gain (mV per 1000 e) | 6.38 to 6.69 | 0.08 | at least 4 | 0 |
| peaking time, 25,000 e (ns) | 29.9 to 31.4 | 0.38 | 18 to 36 | 0 |
| peaking time, 2,500 e (ns) | 30.4 to 31.9 | 0.41 | 18 to 36 (project) | 0 |
| tail (%) | 0.20 to 0.75 | 0.14 | at most 8 | 0 |
| best trim code | 3 in every sample | | | |
| linearity from 2,500 to 50,000 e (%) | 0.34 to 0.97 | 0.18 | within 2 (project) | 0 |
| output baseline (mV) | -37.1 to +66.4 | 23.1 | within 10 (project) | 22 |
| hits for four 25,000 e pulses | 4 in every sample | | 4 | 0 |
| READY after the release (us) | 1.837 | | at most 2 | 0 |
| active power (mW) | 1.62 to 1.78 | 0.040 | at most 1.8 (nominal tt) | 0 |
| baseline at READY against its final value (mV) | 0.32 to 0.81 | 0.13 | at most 2 | 0 |

Every row of the specification holds in every sample, and so does the project's linearity row. The
baseline at READY is read against the final baseline of the same run, 2.9 us after the last pulse,
so both figures come from one mismatch draw.

The output baseline spreads by 23 mV rms: the shaper's offset and the postamp's own both reach the
output multiplied by the postamp's gain of 7.7. That is about 3,500 electrons rms at 6.5 mV per
1000 e. The threshold is set above the measured baseline, so no sample misses a pulse or toggles, but
the chip's threshold DAC must cover about plus and minus 80 mV of offset beside the threshold. The
project's row of plus and minus 10 mV, which holds at nominal corners, is missed in 22 samples and stays
listed.

The active power spreads by 2.4 % rms about 1.69 mW, and no sample exceeds 1.8 mW.
