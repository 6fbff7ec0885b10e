# Crossings of the specification's ranges

The preamp loop, the shaper loop and the pulse bench were run once at each crossing of the ranges by
`make crossings` with `--schematic` (runs/crossings.toml), on the schematic netlists of the redesigned
front end with the first-cut discriminator. The noise and channel benches and the extracted core were not
run at the crossings in this round.

| crossing | process, supply, temperature, passives | preamp PM (deg) | gm2 loop PM (deg) | gain (mV/ke) | peaking (ns) | best code | tail (%) |
|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 86.4 | 85.9 | 12.39 | 34.6 | 1 | 0.27 |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 86.7 | 91.1 | 11.09 | 35.2 | 6 | 0.10 |
| slow and cold, fast passives | ss, 1.14 V, -20 C, bcs | 85.3 | 85.0 | 10.13 | 27.2 | 4 | 0.39 |
| fast and hot, slow passives | ff, 1.26 V, 85 C, wcs | 86.8 | 101.0 | 11.29 | 39.9 | 2 | 0.58 |

Both loops keep more than 84 degrees everywhere, and every crossing finds its best trim code inside 1 to 6.
Fast and hot with wcs passives pairs the slow gm of the hot corner with 10 % more capacitance, which only a
time reference could follow. It peaks at 39.9 ns, past the 36 ns row, as the architecture expects, and
is listed in signoff/pending.
