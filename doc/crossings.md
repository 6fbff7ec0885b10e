# Crossings of the specification's ranges

Every bench except the sampled threshold bench was run once at each crossing of the ranges by
`make crossings` (runs/crossings.toml), on the drawn core (preamp and shaper extracted, the other blocks
schematic) with the current-reuse preamp and the postamp at a gain near 7.7. The figures below come from
that run. Peaking is given for the 25,000-electron pulse and, in brackets, for the 2,500-electron pulse;
the sink margin is the least of MNS1 and MNS2 over PSP's saturation voltage (front_op bench).

| crossing | process, supply, temperature, passives | preamp PM (deg) | gm2 loop PM (deg) | gain (mV/ke) | peaking (ns) | best code | tail (%) | linearity (%) | baseline (mV) | ENC (e) | sink margin (mV) | READY (us) | baseline step (mV) | hits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 68.3 | 83.0 | 5.40 | 30.0 (30.6) | 2 | 1.67 | 0.7 | +3.0 | 828 | 93 | 1.837 | 0.31 | 4 |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 80.0 | 84.9 | 7.86 | 32.7 (33.3) | 6 | 0.56 | 3.9 | -1.3 | 890 | 46 | 1.837 | 0.20 | 4 |
| slow and cold, fast passives | ss, 1.14 V, -20 C, bcs | 72.0 | 80.4 | 5.58 | 25.6 (26.1) | 4 | 0.00 | 0.9 | +0.7 | 994 | 69 | 1.837 | 0.77 | 4 |
| fast and hot, slow passives | ff, 1.26 V, 85 C, wcs | 76.2 | 90.3 | 7.71 | 37.6 (38.3) | 2 | 0.55 | 1.2 | +1.7 | 730 | 71 | 1.837 | 0.88 | 4 |

Both loops keep more than 68 degrees everywhere, every crossing finds its best trim code inside 2 to 6,
and the whole channel wakes and gives its four hits at each. ENC stays under 1000 e at every crossing;
the fast extreme, slow and cold with bcs passives, peaks at 25.6 ns and reaches 994 e at its best code,
so the shaper cannot be made faster without losing the ENC row there (codes 6 and 7 give 1000 and
1003 e).

Three figures miss. Fast and hot with wcs passives pairs the slow gm of the hot corner with 10 % more
capacitance and peaks at 37.6 ns (38.3 ns for 2,500 electrons), past the 36 ns row; the sign-off's
peaking_hot row finds the same at 85 C with ss transistors (37.8 ns at 1.14 V and 36.6 ns at 1.26 V, wcs
passives), and doc/design_notes.md gives the cause and the attempts. At fast and hot with 1.14 V the
postamp compresses a 50,000-electron pulse by 3.9 %, against the project's 2 %, because it has less room
at the lower supply; MNS2 is 46 mV above its saturation voltage there, against the 50 mV of the project's
fold_sink_margin row (60 mV at fast_hot with 1.26 V); it is still saturated, and the crossing's ENC and
loop are unharmed. None of these is mended in this release, and each stands in signoff/pending.
