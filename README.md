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

RESULTS_TABLE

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
