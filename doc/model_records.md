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
release (the current-reuse preamp, the postamp at a gain near 7.7). The run passed at every corner.

## Model against transistors

From the model bench at each corner in the sign-off run of this release (the same runs' transistor
figures beside it).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 3 | 2 | 6 |
| model peak at 25,000 e (mV) | 159.8 | 132.3 | 193.4 |
| transistor peak (mV) | 163.3 | 134.9 | 197.1 |
| peak error (%) | -2.15 | -1.96 | -1.90 |
| model peaking time (ns) | 31.1 | 30.4 | 32.5 |
| transistor peaking time (ns) | 30.6 | 30.0 | 31.8 |
| model tail (%) | +0.40 | -0.80 | -0.64 |
| transistor tail (%) | -0.33 | -1.67 | -0.67 |
| model ENC at 5 pF (e) | 880 | 837 | 925 |
| transistor ENC at 5 pF (e) | 863 | 828 | 906 |

Without its large-signal curves the model's 25,000-electron peak would be the linear one, 160.0, 132.6 and
192.8 mV. With the shaper's swing halved the front end hardly expands any more, so the curves are worth
under 1 % at 25,000 electrons; they still matter at the larger charges below.

## Linearity

Gain at each charge against the gain at 25,000 electrons, in %. The pulse bench's transistor figures from
the sign-off run of this release are given for comparison.

| electrons | tt | slow_cold | fast_hot | tt, pulse bench | slow_cold, pulse bench | fast_hot, pulse bench |
|---|---|---|---|---|---|---|
| 2,500 | -0.79 | -0.67 | -1.13 | -0.68 | -0.68 | -0.61 |
| 5,000 | -0.71 | -0.60 | -0.99 | -0.61 | -0.61 | -0.53 |
| 10,000 | -0.53 | -0.45 | -0.73 | -0.46 | -0.47 | -0.37 |
| 50,000 | +0.76 | +0.83 | -0.05 | +0.08 | +0.48 | -1.17 |
| 75,000 | +0.08 | +1.76 | -7.38 | | | |
| 100,000 | -6.01 | +1.63 | -21.04 | | | |

Up to 50,000 electrons the model follows the pulse bench within about one percentage point. The model
puts gm3's saturation at 957, 945 and 966 nA, so gm3 no longer steers fully before 100,000 electrons.
Past 50,000 electrons the postamp's DC curve bends the gain down, hardest at fast_hot, where the
channel's gain is highest. From 50,000 electrons up the follower carries more
than the 300 nA of its runs and Tin is held at its last value, so the 75,000 and 100,000-electron
points are the model's least certain figures.

## ENC against strip capacitance

ENC in electrons rms, by the 2,500-electron gain at each capacitance.

| strip (pF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 579 | 534 | 637 |
| 2.5 | 699 | 654 | 754 |
| 5 | 880 | 837 | 925 |
| 7.5 | 1067 | 1029 | 1105 |
| 10 | 1248 | 1214 | 1279 |
| 15 | 1582 | 1556 | 1602 |
| 20 | 1883 | 1864 | 1895 |

## Pile-up

A regular train of 25,000-electron pulses, 10 us long, read at its last pulse: the baseline just before it
and its peak, both against the quiet baseline, in mV. A single pulse peaks at 159.8, 132.3 and 193.4 mV.

| rate | tt baseline | tt peak | slow_cold baseline | slow_cold peak | fast_hot baseline | fast_hot peak |
|---|---|---|---|---|---|---|
| 1 MHz | 0.02 | 159.9 | -0.01 | 132.3 | 0.01 | 193.4 |
| 2 MHz | 0.27 | 160.3 | -0.13 | 132.3 | 0.11 | 194.1 |

The shaper passes the strip's charge at DC, but with the 200 ns pole cancelled each pulse is over within
about 300 ns. Only the residual tail piles up, so the baseline moves by under 1 mV. The model has no
element slower than Ttc, so REF's and VREF's filters are not in these figures.

## Threshold scan at 5,000 electrons

20,000 pulse heights of 5,000 electrons with Gaussian noise of the model's output rms (seed 1), scanned
with thresholds from 5,000 electrons minus to plus four ENC. The S-curve's width is the ENC within the
sampling error.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 % point (e) | 4996 | 4995 | 4998 |
| width (e) | 872 | 830 | 917 |
| model ENC (e) | 880 | 837 | 925 |
| output rms (mV) | 5.58 | 4.40 | 7.08 |

The pulse-height spectra of the same run give means of 15.8, 31.7, 63.5 and 159.9 mV for 2,500, 5,000,
10,000 and 25,000 electrons at tt, each with the output rms as its width.

## Limits of the model

- gm3's curve is read through K = 1 + gm4 Rtc of the fitted Z(s), and gm4 is taken as linear.
- The postamp's DC curve sits between its two poles, with the slower one in front.
- The shaper's output has an upper limit from the DC sweep but no lower one, and the discriminator's load
  enters only through the postamp's AC run at rest.
- An earlier run of these records with a DC sweep of the postamp to plus and minus 0.4 V stopped at
  100,000 electrons, where the shaper's output had no limit yet and swung past the sweep. The sweep now
  spans plus and minus 0.6 V, and the shaper's output is held at its limit.
