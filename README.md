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

Every figure below comes from the schematic netlists (xschem, with estimated wire loads), simulated by
`signoff run signoff/sikel_strip.toml` at the three corners of the specification: tt (1.2 V, 27 C),
slow_cold (ss, 1.14 V, -20 C, passives wcs) and fast_hot (ff, 1.26 V, 85 C, passives bcs). Nothing is
extracted from a layout yet, and no figure comes from a model.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain (mV per 1000 e, 25,000 e) | at least 4 | 7.83 | 8.64 | 7.10 | pulse |
| peaking time (ns) | 18 to 36 | 28.1 | 30.0 | 28.6 | pulse |
| tail 100 ns after the peak (%) | at most 8 | 0.20 | 0.14 | 0.13 | pulse |
| best trim code | | 3 | 1 | 6 | pulse |
| gain at 25,000 e against 10,000 e (%) | | -6.8 | -7.0 | -4.4 | pulse |
| ENC at 5 pF (e rms) | at most 1000 (700 stretch at tt) | 810 | 660 | 974 | noise |
| protection share of the output noise (%) | | 3.4 | 3.8 | 2.5 | noise |
| VREF (bias block) share of the output noise (%) | | 0.18 | 0.21 | 0.18 | noise |
| missed 10,000 e pulses, 8 mismatch samples | 0 | 0 | 0 | 0 | threshold |
| HIT toggles in 5 us of baseline, 8 samples | 0 | 0 | 0 | 0 | threshold |
| injected against .noise rms, sample 1 (mV) | | 6.32 / 6.66 | 5.67 / 6.24 | 7.04 / 7.02 | threshold |
| READY after the release of PD (us) | at most 2 | 1.437 | 1.437 | 1.437 | channel |
| baseline at READY against the final value (mV) | at most 2 | 0.07 | 0.18 | 0.55 | channel |
| active power (mW) | at most 1.8 at tt | 1.70 | 1.32 | 2.04 | channel |
| supply current in power-down (uA) | at most 2 at fast_hot (stretch) | 0.06 | 0.001 | 1.93 | channel |
| hits for four 25,000 e pulses after wake-up | 4 | 4 | 4 | 4 | channel |
| phase margin of the preamp loop (deg) | at least 45 | 77.3 | 77.2 | 81.2 | preamp_loop |
| phase margin of the gm2 loop (deg) | at least 45 | 80.5 | 76.8 | 88.2 | shaper_loop |

A negative gain ratio means that the gain grows with the pulse. The cause is the discriminator's input load
on the postamp (doc/design_notes.md), and it is an open item. The sequencer's own bench and flow, the model
and the layout are not built yet; `signoff/pending` lists them with every other open item.

A whole `.ci/run` in a fresh clone took 1168 s of wall time on 8 cores, of which the planted-fault rerun
of the pulse bench took 282 s (a second simulation shared the machine during that run). One threshold run
(one corner, one mismatch sample) takes about 2.5 minutes: 37 s for the .noise, AC and gain runs and 2
minutes for the 7.9 us transient with injected noise. The threshold rows are the largest item, with 24 such runs.

The threshold and channel decks run at trim code 2, the nominal Rtc; the pulse and noise decks search all
eight codes. The baseline at READY is held against the end of the 8 us record. At tt it also agrees within
0.01 mV with the awake operating point of the pulse deck at the same code (-9.83 mV), so the record end does
not hide a slow settling there.

## Ports

| port | direction | level | function |
|---|---|---|---|
| PAD | analog input | VREF, about 0.4 V | strip; sinks up to 10 nA of leakage either way |
| OUTP, OUTN | analog output | about 0.8 V common mode | shaped pulse, positive for electrons |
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
| benches/ | ngspice decks and the scripts that read their records |
| sikel/ | measurement code of the benches, with tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |

## Using it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim Icarus bridge, xschem,
Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this machine.
`signoff` judges every figure against the specification, and only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make channel` | builds the netlists and runs the pulse, noise and channel benches at tt, printing gain, peaking, ENC and hits |
| `make test` | the test command: builds everything, runs pytest and `signoff run` on `signoff/sikel_strip.toml`, and prints the open items |

`.ci/run` installs the Python packages into build/venv and runs `make test`.
