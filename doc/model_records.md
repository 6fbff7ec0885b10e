# Model records

The Python model of the channel (sikel/model.py) is rebuilt at each corner from simulations of the blocks
in place, each biased by the bias cell and loaded by its next stage. Its small-signal transfer is the Z(s)
of the architecture. The follower's input pole Tin, the shaper's R_dc, Ttc, Tp and d, and the postamp's
gain and two poles are fitted to the magnitude of AC runs, and what phase is left over becomes one delay.
At large signal the model follows three curves from DC runs of the same blocks. Tin is taken at the
follower's own current (AC runs with 100, 200 and 300 nA of DC strip current), gm3 follows its curve from a
DC sweep of the strip current up to its saturation, and the postamp follows its DC transfer curve. Noise
comes from .noise runs of the same chain, with each device's spectrum referred to where its block enters
the model. The front end's is taken at 0, 5 and 20 pF of strip, which fixes its series and parallel parts
and their correlation. The trim code is the model's own, the one with the smallest model tail at 25,000
electrons.

The model bench (`signoff sim signoff/sikel_strip.toml model --corner CORNER`) compares the model with one
transistor transient of the awake channel and a .noise of the whole channel at the same code. The records
below come from the bench model_records, which no row reads:

    signoff sim signoff/sikel_strip.toml model_records --corner tt,slow_cold,fast_hot -j 2

It was run on the drawn preamp and shaper with the schematic postamp, discriminator and bias of this
release (with the preamp's four-finger tail mirror). The run passed at every corner.

## Model against transistors

From the model bench at each corner in the clean-clone CI run of this release (the same runs' transistor
figures beside it).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 3 | 1 | 6 |
| model peak at 25,000 e (mV) | 190.0 | 192.1 | 192.4 |
| transistor peak (mV) | 192.3 | 188.3 | 193.9 |
| peak error (%) | -1.21 | +2.02 | -0.75 |
| model peaking time (ns) | 33.9 | 35.8 | 36.1 |
| transistor peaking time (ns) | 33.6 | 34.9 | 35.5 |
| model tail (%) | +0.76 | +1.49 | -0.09 |
| transistor tail (%) | +0.04 | +0.27 | -0.47 |
| model ENC at 5 pF (e) | 1043 | 890 | 1181 |
| transistor ENC at 5 pF (e) | 1028 | 883 | 1155 |

Without its large-signal curves the model's 25,000-electron peak would be the linear one, 186.4, 176.4 and
188.3 mV, so the front end's expansion is worth 2 to 9 % and must be in the model to meet the 5 % row at
slow_cold.

## Linearity

Gain at each charge against the gain at 25,000 electrons, in %. The pulse bench's transistor figures from
`signoff sim signoff/sikel_strip.toml pulse --corner tt` and `--corner slow_cold` of the same day are
given for comparison. fast_hot's pulse bench was not run on this postamp.

| electrons | tt | slow_cold | fast_hot | tt, pulse bench | slow_cold, pulse bench |
|---|---|---|---|---|---|
| 2,500 | -2.11 | -8.11 | -2.44 | -1.95 | -5.36 |
| 5,000 | -1.85 | -7.62 | -2.18 | -1.69 | -4.88 |
| 10,000 | -1.33 | -6.51 | -1.64 | -1.21 | -3.94 |
| 50,000 | +1.07 | +14.52 | +3.09 | +1.13 | +15.42 |
| 75,000 | +1.47 | +8.82 | +1.91 | | |
| 100,000 | -11.48 | -11.82 | -15.74 | | |

The gain rises with the charge up to 50,000 electrons, because the follower speeds up with its current
and gm3 carries nearly the whole strip current at the peak with a tail of only about 0.55 uA. The model
puts gm3's saturation at 567, 583 and 541 nA. Past that the shaper's output stops at the level that the DC
sweep reached, which is what bends the 100,000-electron point down. From 50,000 electrons up the follower
carries more than the 300 nA of its runs, and Tin is held at its last value there. At 50,000 electrons
the model still lands within one percentage point of the pulse bench, but the 75,000 and 100,000-electron
points are its least certain figures.

## ENC against strip capacitance

ENC in electrons rms, by the 2,500-electron gain at each capacitance.

| strip (pF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 413 | 358 | 483 |
| 2.5 | 714 | 613 | 826 |
| 5 | 1043 | 890 | 1181 |
| 7.5 | 1335 | 1136 | 1492 |
| 10 | 1597 | 1356 | 1770 |
| 15 | 2059 | 1744 | 2263 |
| 20 | 2468 | 2089 | 2705 |

## Pile-up

A regular train of 25,000-electron pulses, 10 us long, read at its last pulse: the baseline just before it
and its peak, both against the quiet baseline, in mV. A single pulse peaks at 190.0, 192.1 and 192.4 mV.

| rate | tt baseline | tt peak | slow_cold baseline | slow_cold peak | fast_hot baseline | fast_hot peak |
|---|---|---|---|---|---|---|
| 1 MHz | 0.03 | 190.1 | 0.06 | 192.5 | 0.03 | 192.6 |
| 2 MHz | 0.34 | 191.5 | 0.81 | 197.9 | 0.46 | 194.5 |

The shaper passes the strip's charge at DC, but with the 200 ns pole cancelled each pulse is over within
about 300 ns. Only the residual tail piles up, so the baseline moves by under 1 mV. The model has no
element slower than Ttc, so REF's and VREF's filters are not in these figures.

## Threshold scan at 5,000 electrons

20,000 pulse heights of 5,000 electrons with Gaussian noise of the model's output rms (seed 1), scanned
with thresholds from 5,000 electrons minus to plus four ENC. The S-curve's width is the ENC within the
sampling error.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 % point (e) | 5003 | 5018 | 5001 |
| width (e) | 1033 | 882 | 1170 |
| model ENC (e) | 1043 | 890 | 1181 |
| output rms (mV) | 7.76 | 6.29 | 8.87 |

The pulse-height spectra of the same run give means of 18.5, 37.2, 74.9 and 190.0 mV for 2,500, 5,000,
10,000 and 25,000 electrons at tt, each with the output rms as its width.

## Limits of the model

- gm3's curve is read through K = 1 + gm4 Rtc of the fitted Z(s), and gm4 is taken as linear.
- The postamp's DC curve sits between its two poles, with the slower one in front.
- The shaper's output has an upper limit from the DC sweep but no lower one, and the discriminator's load
  enters only through the postamp's AC run at rest.
- An earlier run of these records with a DC sweep of the postamp to plus and minus 0.4 V stopped at
  100,000 electrons, where the shaper's output had no limit yet and swung past the sweep. The sweep now
  spans plus and minus 0.6 V, and the shaper's output is held at its limit.
