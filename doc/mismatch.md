# Mismatch

`make mismatch` runs the pulse and channel benches over 30 fixed-seed mismatch samples at tt on the drawn
core (runs/mismatch.toml: preamp and shaper extracted, the other blocks schematic), with the limits of the
specification and of the project's own rows. The pulse bench picks the best trim code of each sample.
The figures below come from that run of this release (36 minutes on 4 cores); sigma is the standard
deviation of the 30 samples.

| figure | range over 30 samples | sigma | limit | samples outside |
|---|---|---|---|---|
| gain (mV per 1000 e) | 7.11 to 7.48 | 0.09 | at least 4 | 0 |
| peaking time, 25,000 e (ns) | 31.2 to 32.6 | 0.38 | 18 to 36 | 0 |
| peaking time, 2,500 e (ns) | 31.9 to 33.3 | 0.36 | 18 to 36 (project) | 0 |
| tail (%) | 0.02 to 0.70 | 0.13 | at most 8 | 0 |
| best trim code | 3 in every sample | | | |
| linearity from 2,500 to 50,000 e (%) | 0.65 to 1.66 | 0.29 | within 2 (project) | 0 |
| output baseline (mV) | -49.9 to +84.3 | 33.1 | within 10 (project) | 24 |
| hits for four 25,000 e pulses | 4 in every sample | | 4 | 0 |
| READY after the release (us) | 1.837 | | at most 2 | 0 |
| active power (mW) | 1.61 to 1.79 | 0.044 | at most 1.8 (nominal tt) | 0 |
| baseline at READY against its final value (mV) | 0.75 to 1.45 | 0.16 | at most 2 | 0 |

Every row of the specification holds in every sample, and so does the project's linearity row. The
baseline at READY is now read against the final baseline of the same run, 2.9 us after the last pulse,
so both figures come from one mismatch draw.

The output baseline spreads by 33 mV rms, 2.4 times the 14 mV of the last release, whose postamp had
about half of today's gain of 8.6: the shaper's offset and the postamp's own both reach the output
multiplied by that gain. That is about 4,500 electrons
rms at 7.3 mV per 1000 e. The threshold is set above the measured baseline, so no sample misses a pulse
or toggles, but the chip's threshold DAC must cover about plus and minus 100 mV of offset beside the
37 mV threshold. The project's row of plus and minus 10 mV, which holds at nominal corners, is missed in
24 samples and stays listed.

The active power spreads by 2.6 % rms about 1.68 mW, and no sample exceeds 1.8 mW.
