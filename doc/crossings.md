# Crossings of the specification's ranges

Every bench except the sampled threshold bench was run once at each crossing of the ranges by
`make crossings` (runs/crossings.toml), on the drawn core (preamp and shaper extracted, the other blocks
schematic) with the constant-load discriminator, the cap_cmim postamp loads and the preamp's four-finger
tail mirror. The figures below come from that run.

| crossing | process, supply, temperature, passives | preamp PM (deg) | gm2 loop PM (deg) | gain (mV/ke) | peaking (ns) | best code | tail (%) | linearity (%) | ENC (e) | READY (us) | baseline step (mV) | hits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 84.7 | 83.8 | 7.53 | 34.9 | 1 | 0.27 | 15.4 | 883 | 1.837 | 0.10 | 4 |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 85.8 | 88.8 | 7.69 | 37.2 | 6 | 0.46 | 1.6 | 1126 | 1.837 | 0.33 | 4 |
| slow and cold, fast passives | ss, 1.14 V, -20 C, bcs | 83.5 | 82.1 | 6.31 | 27.9 | 4 | 0.07 | 2.1 | 1204 | 1.837 | 0.00 | 4 |
| fast and hot, slow passives | ff, 1.26 V, 85 C, wcs | 85.4 | 97.2 | 8.95 | 42.8 | 2 | 1.77 | 3.0 | 817 | 1.837 | 1.20 | 4 |

Both loops keep more than 82 degrees everywhere, every crossing finds its best trim code inside 1 to 6,
and the whole channel wakes and gives its four hits at each. The misses follow the time constants. The
postamp's output pole is now an rppd load on a cap_cmim, so it moves with the passives as the shaper
does. Fast and hot with wcs passives pairs the slow gm of the hot corner with 10 % more capacitance and
peaks at 42.8 ns, as the architecture expects (about 42 ns on paper); only a time reference could follow
it. Fast and hot at 1.14 V peaks at 37.2 ns, 1.7 ns after the 1.26 V corner, because the lower supply
slows the preamp's loop. Slow and cold with bcs passives is the fast extreme, at 27.9 ns, and pays for it
with 1204 e. The linearity misses (15.4 % at slow and cold, 2.1 and 3.0 % at the passive crossings) come
from the shaper's expansion (doc/design_notes.md).

None of these misses is mended here. They are listed in signoff/pending with the ENC and linearity rows,
because each needs the same change: a quieter preamp that can afford a slower filter, or a shaper whose
time constants follow a reference.
