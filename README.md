# sikel-strip

sikel-strip is one readout channel for microstrip gas chambers and GEM trackers, built as a hard macro in
IHP SG13G2 from a single 1.2 V supply. The strip charge enters PAD, a regulated current follower passes it
to a gm-C shaper that synthesises an RLC transadmittance and cancels the 200 ns ion tail, a post-amplifier
with a gain near 8 drives the differential analog output, and a discriminator compares that output with a
threshold pin to give the hit bit. A wake-up sequencer brings the channel out of power-down and raises READY
once the baseline has settled. The shaper follows the gm-C preamplifier and shaper of Krummenacher, Enz and
Bellazzini, "A multi-channel integrated circuit for the readout of a microstrip gas chamber" (section 3.2).

```
 strip     +-----------+   +---------+   +----------+   +---------+   +---------------+
 PAD ----->| protection|-->| preamp  |-->|  shaper  |-->| postamp |-->| discriminator |--> HIT
           | rppd, hv  |IN | current |VG | gm2 gm3  |   | gain 8  |   | 2 stages +    |
           | clamps    |   | follower|   | gm4 Cf C1|   | 2 poles |   | CMOS output   |
           +-----------+   +----^----+   | Rtc trim |   +----+----+   +-------^-------+
                                |        +----^-----+        +--> OUTP/OUTN   | VTH, VTHREF
      IREF --> bias (mirrors, VREF and its filter, power-down switches) --> every block
      PD, CLK --> wakeup (SystemVerilog) --> BIAS_EN, RUN, HIT_EN, READY
```

## Results

The figures below come from `signoff run signoff/sikel_strip.toml` in a clean-clone `.ci/run`, at the
three corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C, passives wcs) and
fast_hot (ff, 1.26 V, 85 C, passives bcs). The preamp and the shaper are simulated as extracted from
their drawn layout (layout/core.py, Magic, capacitance only, with each device's fingers merged by
layout/merge.py); protection, postamp, discriminator and bias are schematics. The model's figure is
marked as such. The datasheet (doc/datasheet.md) has the same figures with their plots. Charges in
electrons are signal charges as the datasheet defines them: a pulse of N electrons carries 10 N
electrons in all, N of them in its first 21 ns; per electron of the whole strip charge the gain is a
tenth.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain (mV per 1000 e, 25,000 e) | at least 4 | 6.53 | 5.40 | 7.88 | pulse |
| peaking time from the start of the current (ns) | 18 to 36 | 30.6 | 30.0 | 31.8 | pulse |
| the same at 85 C, with 1.14 / 1.26 V (ns) | 18 to 36 | 35.3 / 34.3 | **37.8** / **36.6** | | pulse |
| peaking time of a 2,500 e pulse (ns) | 18 to 36 (project) | 31.2 | 30.6 | 32.4 | pulse |
| tail 100 ns after the peak (%) | at most 8 | 0.33 | 1.67 | 0.67 | pulse |
| gain from 2,500 to 50,000 e against 25,000 e (%) | within 2 (project) | 0.7 | 0.7 | 1.2 | pulse |
| output baseline at the best trim code (mV) | within 10 (project) | +1.8 | +3.0 | +4.5 | pulse |
| ENC at 5 pF, by the 2,500 e gain (e rms) | at most 1000 (700 stretch at tt) | 863 | 828 | 906 | noise |
| postamp gain at 100 kHz in the channel | 7 to 9 (project) | 7.72 | 7.44 | 7.79 | postamp_gain |
| fold sinks' drain voltage over saturation (mV) | at least 50 (project) | 78 | 93 | 60 | front_op |
| missed 10,000 e pulses, 8 mismatch samples | 0 | 0 | 0 | 0 | threshold |
| HIT toggles in 5 us of baseline, 8 samples | 0 | 0 | 0 | 0 | threshold |
| output baseline over the 8 samples, standard deviation (mV) | | 24.4 | 23.8 | 23.9 | threshold |
| READY after the release of PD (us) | at most 2 | 1.837 | 1.837 | 1.837 | channel |
| baseline at READY against its final value (mV) | at most 2 | 0.64 | 0.31 | 0.16 | channel |
| active power (mW) | at most 1.8 at tt | 1.71 | | | channel |
| supply current in power-down (uA) | at most 2 at fast_hot (stretch) | | | 1.41 | channel |
| hits for four 25,000 e pulses after wake-up | 4 | 4 | 4 | 4 | channel |
| phase margin of the preamp loop (deg) | at least 45 | 74.5 | 68.3 | 79.0 | preamp_loop |
| phase margin of the gm2 loop (deg) | at least 45 | 83.3 | 83.0 | 84.6 | shaper_loop |
| phase margin of the preamp loop, drawn preamp and shaper alone (deg) | at least 45 | 76.5 | 71.0 | 81.0 | preamp_loop, sikel_core |
| phase margin of the gm2 loop, drawn preamp and shaper alone (deg) | at least 45 | 75.8 | 73.5 | 79.7 | shaper_loop, sikel_core |
| model peak against the transistors, 25,000 e (%) | at most 5 | 2.15 | 1.96 | 1.90 | model |

| sequencer figure | limit | value | bench |
|---|---|---|---|
| mismatches against the reference model | 0 | 0 | sequencer |
| cycles compared | at least 1000 | 11,328 | sequencer |
| unknown outputs after reset | 0 | 0 | sequencer |
| worst setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 4.10 | sequencer_flow |
| worst hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.082 | sequencer_flow |
| routing violations | 0 | 0 | sequencer_flow |

Every binding row of the specification is met at the three corners, and so are the project's own rows.
The peaking row fails at 85 C with slow transistors: the peaking_hot row runs the pulse bench at 85 C
with typical and slow transistors at both ends of the supply, and ss with wcs passives peaks at 37.8 ns
at 1.14 V and 36.6 ns at 1.26 V; with typical transistors at 85 C the channel peaks at 34.3 to 35.3 ns.
The fastest crossing of the ranges, ss at -20 C with bcs passives, peaks at 25.6 ns with an ENC of
994 e, so the shaper cannot be made faster without losing the ENC row there; the spread between the two
comes from temperature and passives together (doc/design_notes.md). At 85 C and 1.14 V the gain at
50,000 e also falls 4.5 % (tt) and 4.6 % (ss) below the 25,000 e gain; the project's linearity row is
judged at the three corners only.
The ENC row closes because the preamp reuses its current: the gate of the fold sink MNS1 is AC-coupled
to IN, so above about 10 kHz MNS1 is an NMOS input device beside the PMOS pair, and the same current
gives more transconductance (doc/design_notes.md). The postamp runs at a gain near 7.7 with the shaper's
swing halved; that costs ENC and multiplies the shaper's offset, so the output offset spreads by 24 to
25 mV rms over mismatch samples. doc/noise_budget.md splits the noise by device and by band. The stretch
ENC of 700 e at tt is missed (863 e). What stays open (the peaking row at 85 C with slow transistors, a
few crossings of the ranges and the output baseline under mismatch) is in `signoff/pending`.

The planted faults (C1 at a unit cell, Cf drawn at twice its area, READY one clock early, and dummy
gates of the input pair in the layout) are each caught, by the tail, peaking, sequencer and LVS checks.

The drawn preamp (228 x 242 um) and shaper (156 x 123 um) pass the kit's DRC and match their schematics
(`signoff run signoff/sikel_core.toml`, SIGNOFF PASS), and the planted layout fault is caught by LVS.
That configuration also holds each drawn block's loop to its phase margin on the two drawn blocks alone,
with their bias and the postamp's input from the bench (benches/block_loop.inc); the same loops in the
whole chain are the rows above. Crossings, mismatch and special cases are in doc/crossings.md,
doc/mismatch.md and doc/special_cases.md.

Every part of the drawn cells' N+ diffusion lies within 20 um of a substrate tie: layout/latchup.py
reads the latch-up rule LU.b part by part in `make pytest`, where the kit's deck asks only that each
diffusion touch a tie's reach, and it catches the planted shaper tail drawn as one 48 um block
(tests/faults/lu_wide_tail.patch).

Not in this release: the protection, postamp, discriminator and bias are not drawn yet, and there is no
macro cell with pins and an abstract. Sixteen channels tiled with a shared bias and their crosstalk are
left to later work by the specification.

A whole `.ci/run` in a fresh clone with an empty HOME, made in a folder whose path has capital letters
(/tmp/CI-Run7/Sikel-Strip/Clone), took 1770 s on 8 cores, 1752 s of it for `make test`, with both
configurations (the channel and the drawn core) and their planted faults. The drawn core ended SIGNOFF
PASS. The channel ended SIGNOFF OPEN: its one failing row, peaking_hot, stands in `signoff/pending`
with the project's own open items, so the channel is not signed off. Its figures are those of the table
above.

## Ports

| port | direction | level | function |
|---|---|---|---|
| PAD | analog input | VREF, about 0.4 V | strip; sinks up to 10 nA of leakage either way |
| OUTP, OUTN | analog output | about 0.87 V common mode | shaped pulse, positive for electrons |
| HIT | digital output | CMOS | high while the pulse is above threshold and HIT_EN is high |
| VTH | analog input | 0.3 to 0.9 V | threshold, referred to VTHREF |
| VTHREF | analog output | about 0.6 V | reference for the chip's threshold DAC |
| TRIM[2:0] | digital input | static | tail-cancellation trim, code 0 gives the smallest Rtc |
| PD | digital input | CMOS | power-down, active high, also the sequencer's reset |
| CLK | digital input | 40 MHz | sequencer clock |
| READY | digital output | CMOS | the channel is settled and HIT is live |
| IREF | analog input | 10 uA into the pin | bias reference |
| VDD, VSS | supply | 1.14 to 1.26 V | one supply |

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | the six leaf cells as xschem schematics with symbols |
| netlist/sikel_strip.spice | the channel: chain, interface inverters, and the sequencer through d_cosim |
| rtl/ | the wake-up sequencer in SystemVerilog and its d_cosim wrapper |
| flow/ | the OpenROAD flow configuration of the sequencer |
| benches/ | ngspice decks and the scripts that read their records |
| sikel/ | measurement code of the benches, with tests in tests/ |
| signoff/ | the sign-off configurations (the channel's and the drawn core's), the locked limits and the list of open items |
| layout/ | the layout script of the core, the finger merge of its extraction, the latch-up check and the picture script |
| runs/ | configurations of the runs made outside CI (crossings, mismatch, special cases, datasheet plots) |
| doc/ | datasheet and its plots, design review, design notes, crossings, mismatch, special cases, model records |

## Using it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim Icarus bridge, xschem, KLayout,
Icarus Verilog, OpenROAD-flow-scripts with Yosys and OpenSTA (`$FLOW_HOME`), Python 3 with numpy, scipy,
matplotlib, pytest and the klayout module, and `signoff`, the sign-off command installed on this machine.
`signoff` judges every figure against the specification, and only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make layout`, `make extract` | draw the preamp and shaper, and extract them for the benches |
| `make special`, `make crossings`, `make mismatch` | runs outside CI, recorded in doc/ |
| `make model-records` | the model's long records, in doc/model_records.md |
| `make noise-budget` | doc/noise_budget.md: ENC by device, block and band, the capacitance at IN and the input devices' noise density |
| `make datasheet` | the datasheet's plots |
| `make channel` | builds the netlists and runs the pulse, noise and channel benches at tt, printing gain, peaking, ENC and hits |
| `make test` | the test command: builds everything, runs pytest and `signoff run` on each configuration in signoff/ (the channel and the drawn core), and prints the open items |

`.ci/run` installs the Python packages into build/venv and runs `make test`.
