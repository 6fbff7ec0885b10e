# Crossings of the specification's ranges

Every bench except the sampled threshold bench was run once at each crossing of the ranges by
`make crossings` (runs/crossings.toml), on the drawn core (preamp and shaper extracted, the other blocks
schematic) with the current-reuse preamp and the postamp at a gain near 8.6. The figures below come from
that run. Peaking is given for the 25,000-electron pulse and, in brackets, for the 2,500-electron pulse;
the sink margin is the least of MNS1 and MNS2 over PSP's saturation voltage (front_op bench).

| crossing | process, supply, temperature, passives | preamp PM (deg) | gm2 loop PM (deg) | gain (mV/ke) | peaking (ns) | best code | tail (%) | linearity (%) | baseline (mV) | ENC (e) | sink margin (mV) | READY (us) | baseline step (mV) | hits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 77.5 | 81.8 | 6.31 | 31.5 (32.3) | 2 | 1.60 | 1.6 | +2.8 | 803 | 102 | 1.837 | 0.58 | 4 |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 85.3 | 85.4 | 8.30 | 34.6 (35.3) | 6 | 0.51 | 6.0 | -10.4 | 873 | 31 | 1.837 | 0.55 | 4 |
| slow and cold, fast passives | ss, 1.14 V, -20 C, bcs | 79.5 | 80.3 | 6.22 | 26.8 (27.5) | 4 | 0.00 | 1.7 | -0.4 | 968 | 72 | 1.837 | 1.06 | 4 |
| fast and hot, slow passives | ff, 1.26 V, 85 C, wcs | 82.4 | 90.2 | 8.59 | 39.0 (40.1) | 2 | 0.46 | 4.0 | -7.1 | 717 | 72 | 1.837 | 0.52 | 4 |

Both loops keep more than 77 degrees everywhere, every crossing finds its best trim code inside 2 to 6,
and the whole channel wakes and gives its four hits at each. ENC stays under 1000 e at every crossing;
the fast extreme, slow and cold with bcs passives, peaks at 26.8 ns and pays with 968 e.

Four figures miss. Fast and hot with wcs passives pairs the slow gm of the hot corner with 10 % more
capacitance and peaks at 39.0 ns (40.1 ns for 2,500 electrons), past the 36 ns row, as the architecture
expects from the capacitor spread; only a time reference could follow it. At fast and hot with 1.14 V
the postamp compresses a 50,000-electron pulse by 6.0 % (4.0 % at the wcs crossing), because its
8.6-fold gain leaves less room at the lower supply, and the output baseline sits at -10.4 mV, just past
the project's 10 mV. At that crossing MNS2 is 31 mV above its saturation voltage, against the 50 mV of
the project's fold_sink_margin row (55 mV at fast_hot with 1.26 V); it is still saturated, and the
crossing's ENC and loop are unharmed. None of these is mended in this release, and each stands in signoff/pending.
