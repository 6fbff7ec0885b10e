# sikel-strip datasheet

sikel-strip is one readout channel for microstrip gas chambers and GEM trackers, a hard macro in IHP
SG13G2 that runs from one 1.2 V supply. The strip charge enters PAD. A regulated current follower passes
it to a gm-C shaper that synthesises an RLC transadmittance and cancels the 200 ns ion tail with a
trimmed pole-zero pair. A post-amplifier drives the differential analog output, and a discriminator
compares that output with a threshold pin and gives the hit bit. A wake-up sequencer brings the channel
out of power-down and raises READY when the baseline has settled. The signal chain uses sg13_lv devices
only; the input clamps are sg13_hv.

The preamp's transconductor reuses its current. Its PMOS input pair folds into two NMOS sinks, and the
gate of the sink on the signal side (MNS1) is AC-coupled to IN through a 3.5 pF cap_cmim and takes its
DC level from the fold through 5 Mohm. Above about 10 kHz MNS1 is a second input device, so the
transconductance at the fold is gm_p/2 + gm_n for the pair's current; below it MNS1 is the usual mirror
and the DC loop is unchanged. The pair's tail rises with temperature (a Widlar cell), which balances
the corners' noise.

```
 strip     +-----------+   +---------+   +----------+   +---------+   +---------------+
 PAD ----->| protection|-->| preamp  |-->|  shaper  |-->| postamp |-->| discriminator |--> HIT
           | rppd, hv  |IN | current |VG | gm2 gm3  |   | gain 7.7|   | followers,    |
           | clamps    |   | follower|   | gm4 Cf C1|   | cmim    |   | 3 stages, NAND|
           +-----------+   +----^----+   | Rtc trim |   +----+----+   +-------^-------+
                                |        +----^-----+        +--> OUTP/OUTN   | VTH, VTHREF
      IREF --> bias (mirrors, VREF and its filter, power-down switches) --> every block
      PD, CLK --> wakeup (SystemVerilog) --> BIAS_EN, RUN, HIT_EN, READY
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| PAD | analog input | VREF, about 0.4 V | strip; sinks up to 10 nA of leakage either way |
| OUTP, OUTN | analog output | about 0.87 V common mode | shaped pulse, positive for electrons; 250 fF load each (see below) |
| HIT | digital output | CMOS | high while the pulse is above threshold and HIT_EN is high |
| VTH | analog input | 0.3 to 0.9 V | threshold, referred to VTHREF |
| VTHREF | analog output | about 0.6 V | reference for the chip's threshold DAC |
| TRIM[2:0] | digital input | static | tail-cancellation trim, code 0 gives the smallest Rtc |
| PD | digital input | CMOS | power-down, active high, also the sequencer's reset |
| CLK | digital input | 40 MHz | sequencer clock |
| READY | digital output | CMOS | the channel is settled and HIT is live |
| IREF | analog input | 10 uA into the pin | bias reference |
| VDD, VSS | supply | 1.14 to 1.26 V | one supply |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -20 to 85 C |
| strip capacitance | 5 pF (characterised from 0 to 20 pF) |
| strip signal | exponential current, 200 ns; a pulse of N electrons carries 10 N electrons in all, N of them in its first 21 ns (the signal charge of Krummenacher, Enz and Bellazzini, "A multi-channel integrated circuit for the readout of a microstrip gas chamber", section 2.3) |
| strip leakage | up to 10 nA either way |
| load on OUTP and OUTN | 250 fF each, to ground |
| clock | 40 MHz |

The postamp's output pole is set mostly by the load on OUTP and OUTN, so the characteristics below hold
for loads near 250 fF. With the best trim code and the 2,500-electron pulse (datasheet bench, `make
datasheet`):

| load on each output | ENC tt / slow_cold / fast_hot (e) | peaking tt / slow_cold / fast_hot (ns) |
|---|---|---|
| 100 fF | 981 / 947 / 1019 | 28.2 / 27.5 / 29.2 |
| 250 fF | 863 / 828 / 906 | 31.2 / 30.6 / 32.4 |
| 500 fF | 759 / 726 / 802 | 34.8 / 34.0 / 36.2 |

A load of 100 fF misses the 1000 e limit at fast_hot, and one of 500 fF misses the 36 ns limit at
fast_hot; the chip must load the outputs with about 250 fF, or buffer them.

## Electrical characteristics

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives) and fast_hot (ff, 1.26 V,
85 C, bcs passives). Every figure comes from the transistors, with the preamp and shaper extracted from
their layout and the other blocks as schematics, at the best trim code of each corner, in the run named
in the last column. The model's agreement is in its own section. Charges in electrons are signal charges
as defined above; per electron of the whole strip charge the gain is a tenth.

| characteristic | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| charge gain, 25,000 e (mV per 1000 e) | at least 4 | 6.53 | 5.40 | 7.88 | pulse |
| gain of a 2,500 e pulse (mV per 1000 e) | | 6.49 | 5.36 | 7.84 | noise |
| peaking time from the start of the current (ns) | 18 to 36 | 30.6 | 30.0 | 31.8 | pulse |
| peaking time of a 2,500 e pulse (ns) | 18 to 36 | 31.2 | 30.6 | 32.4 | pulse |
| best trim code | | 3 | 2 | 6 | pulse |
| tail 100 ns after the peak, best code (%) | at most 8 | 0.33 | 1.67 | 0.67 | pulse |
| gain from 2,500 to 50,000 e against 25,000 e (%) | within 2 | 0.7 | 0.7 | 1.2 | pulse |
| output baseline, best code (mV) | within 10 | +1.8 | +3.0 | +4.5 | pulse |
| postamp gain at 100 kHz | 7 to 9 | 7.72 | 7.44 | 7.79 | postamp_gain |
| output noise, rms (mV) | | 5.60 | 4.44 | 7.10 | noise |
| ENC at 5 pF (e rms) | at most 1000 | 863 | 828 | 906 | noise |
| ENC at 5 pF against a 1 ns delta of 2,500 e in all (e rms) | | 647 | 602 | 705 | noise |
| missed 10,000 e pulses, threshold at 5,000 e, 8 mismatch samples | 0 | 0 | 0 | 0 | threshold |
| HIT toggles in 5 us of noisy baseline, 8 samples | 0 | 0 | 0 | 0 | threshold |
| output baseline over the 8 samples, standard deviation (mV) | | 24.4 | 23.8 | 23.9 | threshold |
| READY after the release of PD (us) | at most 2 | 1.837 | 1.837 | 1.837 | channel |
| baseline at READY against its final value (mV) | at most 2 | 0.64 | 0.31 | 0.16 | channel |
| active power (mW) | at most 1.8 at tt | 1.71 | 1.18 | 2.45 | channel |
| supply current in power-down (uA) | at most 2 at fast_hot (goal) | 0.08 | 0.005 | 1.41 | channel |
| fold sinks' drain voltage over saturation (mV) | at least 50 | 78 | 93 | 60 | front_op |
| phase margin of the preamp loop (deg) | at least 45 | 74.5 | 68.3 | 79.0 | preamp_loop |
| phase margin of the gm2 loop (deg) | at least 45 | 83.3 | 83.0 | 84.6 | shaper_loop |
| phase margin of the preamp loop, drawn blocks alone (deg) | at least 45 | 76.5 | 71.0 | 81.0 | preamp_loop, sikel_core |
| phase margin of the gm2 loop, drawn blocks alone (deg) | at least 45 | 75.8 | 73.5 | 79.7 | shaper_loop, sikel_core |

The limits are the specification's, except the small pulse's peaking time, the linearity, the output
baseline, the postamp's gain and the fold sinks' margin, which are the project's own. Every figure comes
from `signoff run` in the clean-clone CI run of this release: the phase margins of the drawn blocks alone
from signoff/sikel_core.toml, the rest from signoff/sikel_strip.toml, where the power at slow_cold and
fast_hot, the power-down current at tt and slow_cold and the delta ENC are printed by their benches
without a row. Every row is met at these three corners; the peaking row is not at 85 C with slow
transistors (Crossings, below). The active power follows the preamp's tail, which rises with
temperature, and the supply, so the hot corner draws 2.45 mW; the specification holds the power at tt
only.

The output baseline depends on the trim code, because the shaper's offset follows the Rtc return: at
fast_hot it runs from -16 mV at code 0 to +5.5 mV at code 7 (+4.5 mV at the best code, 6). Over mismatch
it spreads by about 24 to 25 mV rms (25 mV over 30 samples at tt, doc/mismatch.md), so the chip's
threshold DAC must cover about plus and minus 80 mV of offset beside the threshold.

## Pulse shape and linearity

![25,000-electron pulse at the three corners](datasheet_pulse_corners.png)

![pulses of 2,500 to 50,000 electrons at tt](datasheet_pulse_charges.png)

The gain per 1000 electrons rises by 0.6 to 0.7 % from 2,500 to 25,000 electrons, because the follower
speeds up with its current. At 50,000 electrons the postamp's soft compression takes it back down, most
at fast_hot (-1.2 %), so the gain stays within 2 % from 2,500 to 50,000 electrons at every corner.

## Noise

![output noise density at the three corners](datasheet_noise_spectrum.png)

![ENC against strip capacitance](datasheet_enc_cstrip.png)

ENC is the rms of V(OUTP) - V(OUTN) from .noise over 1 kHz to 1 GHz, divided by the gain of a
2,500-electron pulse, the strip pulse of 25,000 electrons in all. The preamp contributes 64 to 66 % of
the noise power (MNS1 alone 19 to 24 %, the pair 14 to 18 %, the tail with its degeneration 3 to 5 %),
the shaper 26 to 31 % (mostly gm3's pair and its loads), the protection resistor 3 to 4 % and the
postamp and discriminator 1 to 2.3 %. doc/noise_budget.md (`make noise-budget`) gives the split by
device and by band, the 1.53 pF at IN besides the strip and the input devices' noise density. The noise
of the clocked sequencer is not included, because it is quiet once READY is high. The figure with strip
capacitance shows transistor points at tt, with the small pulse's peaking time, and the model's curve.
The peaking time grows from 28.5 ns at 0 pF to 38.3 ns at 20 pF through the input pole, so at tt the
36 ns limit holds up to about 14 pF.

![hit probability against threshold at tt](datasheet_threshold_scan.png)

The threshold scan for 5,000-electron pulses at tt is computed from the .noise rms and the pulse peak,
as an S-curve whose width is the ENC. It is not a measured scan.

## Wake-up

![wake-up at tt](datasheet_wakeup.png)

PD is asserted at power-up and while the chip masks the strip. In power-down every bias current is cut,
IN and VREF are held at VSS and the outputs are low. When PD falls, the sequencer (rtl/wakeup.sv)
synchronises the release over two clock edges and raises BIAS_EN. RUN follows 24 clocks later and
releases the shaper, and HIT_EN and READY come 48 clocks after RUN.

| event after PD falls | clocks | time at 40 MHz |
|---|---|---|
| BIAS_EN | 2 | 50 to 75 ns |
| RUN | 26 | 0.64 us |
| HIT_EN, READY | 74 | 1.84 us |

When RUN releases the shaper and the preamp's filters, the output swings by up to 0.7 V for about
0.1 us (the plot above, near 1.7 us) and settles well before READY; HIT is held low until then. PD high
clears every output at once, and a PD pulse of any length restarts the sequence from the beginning. After a power-down of 1 us the baseline at READY lies within 0.64 mV of its final value at
every corner, and after a power-down of only 0.3 us it lies 0.63 mV off the awake point at tt (special case). The
sequencer's own testbench (11,328 checked cycles, no failures, no unknown output after reset) and its routed layout on the kit's standard cells (no DRC
violation, setup slack 4.10 ns and hold slack 0.082 ns at the slow and fast corners with a 5 % derate)
are in the sign-off run.

## Model

sikel/model.py describes the channel by the transfer of the architecture, with every parameter taken
from block simulations at the same corner: AC runs of the follower with the strip, of the shaper at the
best trim code and of the postamp, DC curves of the follower, gm3 and the postamp for large pulses, and
.noise runs of the blocks. The model bench compares its 25,000-electron peak with one transient of the
transistors at the same corner and code (the CI run of this release).

| model against transistors | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| peak error, 25,000 e (%) | at most 5 | 2.15 | 1.96 | 1.90 |
| peaking time, model / transistors (ns) | | 31.1 / 30.6 | 30.4 / 30.0 | 32.5 / 31.8 |
| ENC at 5 pF, model / transistors (e) | | 880 / 863 | 837 / 828 | 925 / 906 |

The model's long records (linearity to 100,000 electrons, ENC against strip capacitance, pile-up at 1
and 2 MHz, threshold scans at each corner) are in doc/model_records.md.

## Crossings, mismatch and special cases

At the crossings of the ranges (doc/crossings.md) both loops keep more than 68 degrees of phase margin,
ENC stays under 1000 e (994 e at ss, -20 C with bcs passives, the fastest point) and the channel wakes
and hits everywhere. The peaking row fails at 85 C with slow transistors: with wcs passives the 25,000 e
pulse peaks at 37.8 ns at 1.14 V and 36.6 ns at 1.26 V with ss transistors, and at 37.6 ns at 1.26 V with
ff transistors, past the 36 ns limit; with typical transistors at 85 C it peaks at 34.3 to 35.3 ns and
meets it (sign-off run). The spread between these points and the fastest crossing comes from
temperature and passives together, and a faster shaper would lose the ENC row there. At ff, 1.14 V,
85 C the postamp compresses a 50,000-electron pulse by 3.9 %. Over 30 mismatch samples at tt
(doc/mismatch.md) every row of the specification holds, the output baseline spreads by 25 mV rms and
the active power by 2.2 % (1.63 to 1.80 mW). The special cases (doc/special_cases.md) behave as
expected, and a 1,000,000-electron pulse recovers within 2 mV in 1.1, 1.0 and 1.2 us at tt, slow_cold
and fast_hot.

## Drawn core

![drawn preamp](layout_preamp.png) ![drawn shaper](layout_shaper.png)

The preamp (228 x 242 um) and the shaper (156 x 123 um) are drawn by layout/core.py from the kit's PCells
with a common-centroid input pair and matched fold, mirror and transconductor pairs. Both pass the kit's
DRC and match their schematics, and every part of their N+ diffusion lies within 20 um of a substrate
tie, the latch-up rule LU.b read part by part (layout/latchup.py, in `make pytest`).

The plots in this datasheet are generated by doc/datasheet_plots.py (`make datasheet`), which simulates
the channel through runs/datasheet.toml; the layout pictures by layout/render.py (`make pictures`).
