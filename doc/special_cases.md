# Special cases

Each case of the architecture's special-case table has its own deck in benches/special/, run by
`make special` (runs/special.toml) on the drawn core (preamp and shaper extracted, the other blocks
schematic) at trim code 2. Every case runs at tt, and the 1,000,000-electron overload at slow_cold and
fast_hot as well. The figures below come from that run of this release.

| case | figure | value | expected | met |
|---|---|---|---|---|
| 10 nA of leakage out of PAD | baseline shift | +1.78 mV | about 4.4 mV at a postamp gain of 8 | yes, the threshold setting absorbs it |
| 10 nA of leakage into PAD | baseline shift | -1.78 mV | as above | yes |
| 10 nA either way | shift of IN | 0.005 mV | under 1 mV | yes |
| 1,000,000 electrons, tt | recovery to within 2 mV after the peak | 1.09 us (0.36 mV off at 2 us) | at most 2 us | yes |
| 1,000,000 electrons, slow_cold | recovery to within 2 mV after the peak | 0.97 us (0.15 mV off at 2 us) | at most 2 us | yes |
| 1,000,000 electrons, fast_hot | recovery to within 2 mV after the peak | 1.16 us (0.67 mV off at 2 us) | at most 2 us | yes |
| PD during a pulse | supply current under 2 uA after PD rises | 61 ns | within 100 ns | yes |
| PD during a pulse | READY low after PD rises | 1.7 ns | at once | yes |
| PD during a pulse | wake-up after release | READY 1.837 us, baseline 0.62 mV from the awake point, the later pulse hits | clean wake-up | yes |
| PD shorter than the wake-up (0.3 us) | restart after the second release | BIAS_EN 37 ns, RUN 0.637 us, READY 1.837 us | restarts from the beginning | yes |
| PD shorter than the wake-up (0.3 us) | baseline at READY against the awake point | 0.63 mV | within 2 mV, as from a clean start | yes |
| PD shorter than the wake-up (0.3 us) | hits for a pulse before PD, during the restart, and after READY | 1, 0, 1 | 1, 0, 1 | yes |
| trim code 2 to 5 while running | baseline step, settling | 1.38 mV, back within 2 mV of its final value in 57 ns | small step, no latch-up | yes |
| VTH 30 mV below the threshold reference | HIT edges in 5 us, with a pulse inside | 0, HIT held at 1.2 V | HIT high, no oscillation | yes |

The leakage shift is smaller than the architecture's estimate for a postamp gain of 8, because the
shaper's swing was halved when the postamp's gain was raised, and R_dc with it. The overload pulse
reaches 0.70 to 0.73 V at the output and swings 0.77 to 0.88 V below the baseline on its way back; the
fast_hot run, whose recovery is the slowest, still has 0.8 us in hand. At trim code 2 the fast_hot baseline
sits at -3.5 mV, against +4.5 mV at its best code (6), because the shaper's offset follows the Rtc
return; the chip's threshold DAC sees it at whatever code it uses.

In the PD-during-a-pulse case HIT had already fallen when PD rose, because the pulse was past its
threshold crossing at that moment, so the run shows READY but not HIT being cleared by PD.

The short power-down deck once printed a baseline 4.35 mV off at READY. The deck itself was wrong: its
second pulse came 137 ns before the second READY, so the baseline was read on that pulse's tail, and
both pulses fell before a READY, so neither could hit. The pulses now come after each READY (2.88 and
5.2 us). The trim-change deck used to fail its settling measure when the step stayed inside the 2 mV
band; it counts such a step as settled at the change.
