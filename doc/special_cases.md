# Special cases

Each case of the architecture's special-case table has its own deck in benches/special/, run at tt on the
schematic netlists by `make special` (runs/special.toml). The figures below come from that run after the
redesign of the front end (trim code 2, before READY moved to 1.84 us; the sequencer's timing does not
enter any figure here except the READY times, which were 1.437 us then).

| case | figure | value | expected | met |
|---|---|---|---|---|
| 10 nA of leakage out of PAD | baseline shift | +3.68 mV | about 2.3 mV | absorbed by the threshold setting; the plan's 2.3 mV assumed 8.8 mV per 1000 e, the channel has 13 |
| 10 nA of leakage into PAD | baseline shift | -3.67 mV | about 2.3 mV | as above |
| 10 nA either way | shift of IN | 0.010 mV | under 1 mV | yes |
| 1,000,000 electrons | recovery to within 2 mV after the peak | 1.34 us | at most 2 us | yes, with the overload catcher MNK |
| PD during a pulse | supply under 2 uA after PD rises | 30 ns | within 100 ns | yes |
| PD during a pulse | HIT and READY low after PD rises | 1.8 ns | at once | yes |
| PD during a pulse | wake-up after release | READY 1.437 us, baseline 0.51 mV, later pulse hits | clean wake-up | yes |
| PD shorter than the wake-up | READY after the second release | 1.437 us, RUN at 0.637 us | restarts from the beginning | yes |
| trim code 2 to 5 while running | settling to within 2 mV | 49 ns, no overshoot | small step, no latch-up | yes |
| VTH 30 mV below the threshold reference | HIT edges in 5 us, with a pulse inside | 0, HIT held at 1.2 V | HIT high, no oscillation | yes |

Before the catcher was added the 1,000,000-electron pulse took 2.75 us to recover (doc/design_notes.md).
The leakage shift scales with the gain. It is 3.7 mV of a 65 mV threshold, and the threshold DAC absorbs
it. No case was run at another corner.
