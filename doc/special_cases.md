# Special cases

Each case of the architecture's special-case table has its own deck in benches/special/, run at tt on the
schematic netlists by `make special` (runs/special.toml). The figures below come from that run with the
constant-load discriminator, the cap_cmim postamp loads and the preamp's four-finger tail mirror (trim
code 2).

| case | figure | value | expected | met |
|---|---|---|---|---|
| 10 nA of leakage out of PAD | baseline shift | +2.03 mV | about 2.3 mV | yes, the threshold setting absorbs it |
| 10 nA of leakage into PAD | baseline shift | -2.03 mV | about 2.3 mV | yes |
| 10 nA either way | shift of IN | 0.010 mV | under 1 mV | yes |
| 1,000,000 electrons | recovery to within 2 mV after the peak | 0.17 us (0.009 mV off at 2 us) | at most 2 us | yes |
| PD during a pulse | supply current under 2 uA after PD rises | 51 ns | within 100 ns | yes |
| PD during a pulse | READY low after PD rises | 1.7 ns | at once | yes |
| PD during a pulse | wake-up after release | READY 1.837 us, baseline 0.18 mV from the awake point, the later pulse hits | clean wake-up | yes |
| PD shorter than the wake-up (0.3 us) | restart after the second release | BIAS_EN 37 ns, RUN 0.637 us, READY 1.837 us | restarts from the beginning | yes |
| PD shorter than the wake-up (0.3 us) | baseline at READY against the awake point | 0.18 mV | within 2 mV, as from a clean start | yes |
| PD shorter than the wake-up (0.3 us) | hits for a pulse before PD, during the restart, and after READY | 1, 0, 1 | 1, 0, 1 | yes |
| trim code 2 to 5 while running | baseline step, settling | 1.29 mV, never leaves the 2 mV band | small step, no latch-up | yes |
| VTH 30 mV below the threshold reference | HIT edges in 5 us, with a pulse inside | 0, HIT held at 1.2 V | HIT high, no oscillation | yes |

In the PD-during-a-pulse case HIT had already fallen when PD rose, because the pulse was past its
threshold crossing at that moment, so the run shows READY but not HIT being cleared by PD. The
1,000,000-electron pulse now recovers in 0.17 us rather than 1.34 us, because the postamp's lower gain
keeps its pair out of hard saturation.

The short power-down deck first printed a baseline 4.35 mV off at READY. The deck itself was wrong: its
second pulse came at 5.0 us, 137 ns before the second READY, so the baseline was read on that pulse's tail,
and both pulses fell before a READY, so neither could hit. With the pulses after each READY (2.88 and
5.2 us) the baseline at READY is 0.18 mV from the awake point, as after a 1 us power-down, and
the pulses before PD and after the restart each give one hit.

The trim-change deck used to fail its settling measure when the step stayed inside the 2 mV band, as it
now does. It counts such a step as settled at the change.
