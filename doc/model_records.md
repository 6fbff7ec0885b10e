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
release (the current-reuse preamp, the postamp at a gain near 8.6). The run passed at every corner.

## Model against transistors

From the model bench at each corner in the sign-off run of this release (the same runs' transistor
figures beside it).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 3 | 2 | 6 |
| model peak at 25,000 e (mV) | 179.0 | 154.2 | 206.6 |
| transistor peak (mV) | 183.2 | 157.8 | 211.1 |
| peak error (%) | -2.33 | -2.27 | -2.13 |
| model peaking time (ns) | 32.2 | 31.7 | 33.5 |
| transistor peaking time (ns) | 31.9 | 31.5 | 33.0 |
| model tail (%) | +0.46 | -0.82 | -0.55 |
| transistor tail (%) | -0.28 | -1.60 | -0.62 |
| model ENC at 5 pF (e) | 864 | 818 | 914 |
| transistor ENC at 5 pF (e) | 846 | 803 | 893 |

Without its large-signal curves the model's 25,000-electron peak would be the linear one, 178.3, 153.1 and
206.0 mV. With the shaper's swing halved the front end hardly expands any more, so the curves are worth
under 1 % at 25,000 electrons; they still matter at the larger charges below.

## Linearity

Gain at each charge against the gain at 25,000 electrons, in %. The pulse bench's transistor figures from
the sign-off run of this release are given for comparison.

| electrons | tt | slow_cold | fast_hot | tt, pulse bench | slow_cold, pulse bench | fast_hot, pulse bench |
|---|---|---|---|---|---|---|
| 2,500 | -1.19 | -1.44 | -1.11 | -1.22 | -1.58 | -0.80 |
| 5,000 | -1.04 | -1.26 | -0.96 | -1.06 | -1.37 | -0.68 |
| 10,000 | -0.75 | -0.91 | -0.67 | -0.76 | -0.99 | -0.46 |
| 50,000 | +0.61 | +1.16 | -1.16 | +0.00 | +0.82 | -1.92 |
| 75,000 | -2.06 | +2.18 | -11.02 | | | |
| 100,000 | -12.21 | -0.15 | -25.68 | | | |

Up to 50,000 electrons the model follows the pulse bench within about one percentage point. The model
puts gm3's saturation at 951, 944 and 956 nA, so gm3 no longer steers fully before 100,000 electrons.
Past 50,000 electrons the postamp's DC curve bends the gain down, hardest at fast_hot, where the
channel's gain is highest. From 50,000 electrons up the follower carries more
than the 300 nA of its runs and Tin is held at its last value, so the 75,000 and 100,000-electron
points are the model's least certain figures.

## ENC against strip capacitance

ENC in electrons rms, by the 2,500-electron gain at each capacitance.

| strip (pF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 564 | 518 | 620 |
| 2.5 | 688 | 641 | 741 |
| 5 | 864 | 818 | 914 |
| 7.5 | 1044 | 996 | 1092 |
| 10 | 1216 | 1165 | 1264 |
| 15 | 1533 | 1475 | 1584 |
| 20 | 1821 | 1755 | 1878 |

## Pile-up

A regular train of 25,000-electron pulses, 10 us long, read at its last pulse: the baseline just before it
and its peak, both against the quiet baseline, in mV. A single pulse peaks at 179.0, 154.2 and 206.6 mV.

| rate | tt baseline | tt peak | slow_cold baseline | slow_cold peak | fast_hot baseline | fast_hot peak |
|---|---|---|---|---|---|---|
| 1 MHz | 0.02 | 179.0 | -0.01 | 154.2 | 0.01 | 206.7 |
| 2 MHz | 0.30 | 179.6 | -0.18 | 154.4 | 0.14 | 207.3 |

The shaper passes the strip's charge at DC, but with the 200 ns pole cancelled each pulse is over within
about 300 ns. Only the residual tail piles up, so the baseline moves by under 1 mV. The model has no
element slower than Ttc, so REF's and VREF's filters are not in these figures.

## Threshold scan at 5,000 electrons

20,000 pulse heights of 5,000 electrons with Gaussian noise of the model's output rms (seed 1), scanned
with thresholds from 5,000 electrons minus to plus four ENC. The S-curve's width is the ENC within the
sampling error.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 % point (e) | 4999 | 5001 | 4998 |
| width (e) | 857 | 810 | 906 |
| model ENC (e) | 864 | 818 | 914 |
| output rms (mV) | 6.08 | 4.94 | 7.42 |

The pulse-height spectra of the same run give means of 17.6, 35.4, 71.0 and 179.0 mV for 2,500, 5,000,
10,000 and 25,000 electrons at tt, each with the output rms as its width.

## Limits of the model

- gm3's curve is read through K = 1 + gm4 Rtc of the fitted Z(s), and gm4 is taken as linear.
- The postamp's DC curve sits between its two poles, with the slower one in front.
- The shaper's output has an upper limit from the DC sweep but no lower one, and the discriminator's load
  enters only through the postamp's AC run at rest.
- An earlier run of these records with a DC sweep of the postamp to plus and minus 0.4 V stopped at
  100,000 electrons, where the shaper's output had no limit yet and swung past the sweep. The sweep now
  spans plus and minus 0.6 V, and the shaper's output is held at its limit.
