# Design notes

Failures met while building the channel, each with its cause and fix.

## The sequencer counted every clock twice in ngspice

In the first channel run READY rose 0.71 us after the release instead of 1.45 us. The adc_bridge that turns
PD and CLK into logic levels had separate low and high thresholds (0.5 and 0.7 V), so each edge passed
through X for about 0.2 ns. Verilog takes both 0 to X and X to 1 as a rising edge, so the synchroniser and
the counter advanced twice per clock. A 1 ns time step hid it, since both changes then fell in one step.
Both thresholds now sit at VDD/2, and READY rises 1.437 us after PD falls (standalone d_cosim run at tt).

## .noise stopped with "Too many iterations without convergence"

The noise bench aborted at every trim code although the transient of the same deck converged. The strip
source, which .noise takes as its input, had no AC value, and ngspice then fails the analysis with a
misleading convergence message. The strip source now carries `ac 1`. In the threshold bench the same
analysis also failed when it followed a transient in one control block, so .noise runs first there.

## Voltage injection misread the gm2 loop

The first shaper loop bench injected a voltage between VG and the gate of gm2 and printed a phase margin of
457 degrees. The summing node VG is not a low impedance against gm2's gate capacitance, so the voltage ratio
settled at -7.5 dB above 10 GHz instead of falling. Both loop benches now use Tian's double injection. The
gm2 loop's continuous phase also reaches its crossover through lead (the loop is conditionally stable near
5 MHz), so the phase at crossover is taken into (-360, 0] degrees before the margin is formed.

## The preamp's series noise is above the plan

The plan's 1.75 nV/rtHz for the input pair with its folding devices assumed a thermal noise factor near
2/3. In this kit a PMOS at gm/Id 20 in moderate inversion shows a factor of 1.2 to 1.3 and some flicker
noise at 10 MHz, and the pair alone gives 2.04 nV/rtHz (2.29 nV/rtHz with the folding devices, preamp
block bench at tt). Through the real chain the ENC is still 810 e at tt and 974 e at fast_hot (sign-off
run of the schematic), because the shaper's weights are kinder than the plan's. The margin at fast_hot is
only 3 %.

## The analog gain depends on the threshold

The pulse bench gave a gain 6.8 % higher at 25,000 electrons than at 10,000, while the shaper output was
linear within 0.8 %. The discriminator's first stage loads the postamp's 20 kohm outputs with 0.23 to
0.31 pF, and that capacitance changes with the state of the stage. With VTH at 0.9, 0.65 and 0.3 V the gain
at 25,000 electrons was 7.81, 7.49 and 6.78 mV per 1000 electrons at tt. With VTH far above the signal the
threshold pair pulled one first-stage output down to 0.34 V, which put an input device in triode and left
595 fF on INN against 149 fF on INP.

A reworked first stage, with source-degenerated pairs, cascodes, PMOS bleeds on its loads and diode
clamps, held its input at 166 to 174 fF per side for every threshold. At tt the gain at 25,000 electrons
was then 0.49 % above that at 10,000, and moved by at most 0.19 % between VTH of 0.9 and 0.65 V. The
sign-off run of that version showed why the old load had mattered: the postamp's output pole is part of
the noise filter, and with the lighter load the ENC rose from 810 to 997 e at tt and from 974 to 1208 e at
fast_hot, past the limit. A 200 fF capacitor across OUTP and OUTN brought the ENC at tt back to 840 e but
stretched the peaking time to 33.4 ns, too close to 36 ns at slow_cold (scratch runs of the noise deck at
trim code 3). The rework was therefore reverted, and the first-cut discriminator stays. The fix must fix
the output pole with a capacitor of its own and recentre the shaper's time constants together with it, so
the expansion stands in the open items.

## Noise against speed: the redesign of the front end

Measured as the field measures them (peaking from the start of the current, each trim code's own .noise,
ENC by the gain of a 2,500-electron pulse), the first channel gave 906, 736 and 1091 e with peaking times
of 35.2, 37.5 and 35.7 ns at tt, slow_cold and fast_hot (scratch runs of the schematic at the best codes
3, 1 and 7). So it missed the ENC row at fast_hot and the peaking row at slow_cold. Splitting the corners
showed where slow_cold loses its time at tt code 3: cold alone saves 2.9 ns, while ss with 1.14 V adds
1.8 ns, wcs resistors 1.9 ns and wcs capacitors 1.8 ns. Of the resistors, the rhigh that sets the
follower's bias current is worth 0.8 ns at wcs, and the postamp's input pole another part.

Every lever we tried moved the design along one line, about 3 to 4 % of ENC per ns of peaking time at
fast_hot. The attempts, each at the best code of each corner on the schematic (ENC in e, peaking in ns,
tt / slow_cold / fast_hot):

| attempt | change | ENC | peaking |
|---|---|---|---|
| first channel | | 906 / 736 / 1091 | 35.2 / 37.5 / 35.7 |
| 1 | protection 10 ohm, input pair 800 um, postamp input pole halved | 950 / 768 / 1138 | 33.2 / 35.2 / 34.2 |
| 2 | as 1, with longer fold sources and more sink degeneration | 941 / 763 / 1124 | 33.4 / 35.0 / 35.2 |
| 3 | as 1, with the follower's bias current halved and the input pole removed | 926 / 752 / 1079 | 32.8 / 34.4 / 34.8 |
| 4 | as 3, with gm3 and Cf halved together | 834 / 652 / 1000 | 34.3 / 37.7 / 35.0 |
| 5 | as 4, with gm3's tail mirrored accurately and its load widened | 905 / 795 / 986 | 33.0 / 35.0 / 35.6 |

Attempt 4 showed why the shaper spread the corners. gm3's tail was a 0.5 um wide device mirrored from
2 um fingers, and its current ran from 0.37 uA at slow_cold to 0.65 uA at fast_hot, while its 0.3 um
load mirror left the pair little headroom at ss and -20 C. A 2u/12u tail holds 0.52 to 0.64 uA, and
the gain now stays within 5 % over the corners. More input-pair current (+15 % and +30 %) bought less
than the trade line, because the fold sinks lose headroom and slow the input loop.

The levers of the budget (pair current, fold and follower sources, gm3) are each worth a few percent at
fixed peaking time, well short of the 25 % that fast_hot needs to reach 950 e with peaking under 35 ns.
We keep attempt 5, which puts ENC at fast_hot on the limit with the peaking row met at every corner.

## The output baseline followed the Rtc return and gm4's mirror

The baseline of V(OUTP) - V(OUTN) moved with the trim code, from -58 mV at code 0 to -11 mV at code 7 at
fast_hot, which points at the return node of Rtc. RTN was a PMOS follower of a replica of REF, but the
replica diode ran at another current than REF's own and its level-shift PMOS at a lower current density
than the follower, so RTN sat 12 mV below REF at fast_hot and 14 mV above it at slow_cold. The replica PMOS
now hangs from REF itself, at the follower's current density, and the copy of the REF diode is gone. The
second cause was gm4's cascode K4A: a 2u/2u mirror diode left it 40 mV of drain-source voltage, so M4A and
M4B saw different drain voltages. The mirror is now 8u/2u. The baseline at the best code moved from -10,
-9 and -20 mV to -4, +3 and -10 mV at tt, slow_cold and fast_hot (scratch runs of the schematic).

## A 1,000,000-electron pulse took 2.75 us to recover

After the follower's bias was halved, an overload pulse pulled IN 170 mV below VREF, because once the
shaper saturates only the follower's 0.5 uA bias returns the 1.6 pC of the pulse to the strip. The
output came back within 2 mV only 2.75 us after the peak (`make special`, tt). A small NMOS (MNK,
0.15u/8u) now runs from VDD to IN under the follower's gate. At rest it carries about 10 nA, which the top
follower source gives up (RPFS 420 k), and in an overload the gate flies up and MNK returns the charge.
Recovery is 1.66, 1.91 and 1.66 us at tt, slow_cold and fast_hot for 2.5 % less gain and no change in ENC
(scratch runs of the schematic).

## The first drawn core slowed the shaper

The first layout put each cell in two long rows around one channel, and every net on a track running most
of the cell. Extracted, the shaper's VG carried 46 fF (5 fF of it to OUT, on top of the 28 fF Cf) and its
high-impedance S3B and X3 nodes coupled to VG and TC. On the extracted core the peaking time at tt went
from 32.7 to 40.1 ns and the gain from 12.5 to 16.8 mV per 1000 electrons (pulse bench, tt). Magic also
extracts every finger as a transistor, about 800 in the preamp, which made the benches four times slower.
layout/merge.py now merges each device's fingers (exact with capacitance-only extraction, and checked by
signoff's match of the merged netlist against the schematic), and the script was reworked into a compact
plan that keeps the sensitive nets short and shielded.

## The extracted core settled slowly after RUN at slow_cold

With the compact layout, the channel bench at slow_cold held the baseline 3.0 mV off its awake operating
point at READY (1.44 us after the release), while the schematic gave 0.3 mV. The record shows a settling
of about 0.4 us that starts when RUN rises. We have not yet found which node of the drawn core carries
it. READY now comes 48 counts after RUN instead of 32, at 1.84 us, which gives 0.29 mV at slow_cold on the
extracted core (channel bench) and still meets the 2 us row with 0.16 us to spare.

## A constant-load discriminator slowed the channel once its load was restored

A discriminator with NMOS followers on its inputs was drafted, with 30 to 36 fF on each input that moves by
at most 2.4 fF over its states. In the channel its lighter load sped up the postamp's output pole, so the
peaking time at tt fell from 32.9 to 31.2 ns while ENC rose from 896 to 1121 e (scratch runs of the
schematic at the best codes). A cap_cmim of 294 fF on each postamp output, the rule of five times the load
and enough to restore the filter, brought ENC back to 924 e but stretched the peaking time to 36.0, 39.3 and
37.9 ns at tt, slow_cold and fast_hot. The old discriminator's load, though it changes with its state,
loads the outputs less than that at rest. The draft therefore stays out of the channel, and the gain's
linearity stays open until the postamp's gain and load resistors are reworked around the new load.

## The first-cut discriminator flattered gain, peaking and ENC

The first-cut discriminator loads OUTP and OUTN with 0.23 to 0.31 pF that follows its state, and that
load was most of the postamp's output pole. At rest (the state that .noise sees) it is heavy, and during
a 25,000-electron pulse it is lighter. With it, the channel at tt code 3 peaked at 33.2 ns for 25,000
electrons but at 36.3 ns for 2,500, and the small-signal gain sat 13 % below the 25,000-electron gain
(scratch runs of the extracted core). So the 883 e reported at tt belonged to a channel whose
small-signal response peaks after 36 ns, and the peaking row was met only because it is measured with a
large pulse. A channel whose shape depends on the threshold also spreads its hit timing.

The constant-load discriminator is now in the channel: NMOS followers in isolated wells on INP, INN, VTH
and VTHREF (30 to 36 fF on each input, within 2.4 fF over its states), a PMOS first stage with two pairs
on shared loads, a second stage, a comparator stage with hysteresis and the NAND with HIT_EN. The
postamp's output pole is set by a cap_cmim of 14.5 x 14.5 um (about 330 fF) on each output, nine times
the discriminator's input, with 12.6 kohm loads. The gain falls to 7.5 to 7.8 mV per 1000 e, which keeps
the pair's current swing at 50,000 electrons within its soft range.

With a constant load the same filter that gave 883 e must be slowed to the small-signal 36.3 ns. Held to
the peaking row at every corner, the ENC comes out at 1028, 886 and 1152 e at tt, slow_cold and fast_hot
(pulse and noise benches, extracted core, cmim 14.5 um). The trade at tt, code 3, extracted core:

| attempt | postamp output | ENC at tt (e) | peaking at tt (ns) |
|---|---|---|---|
| 1 | cmim 11.5 um, 12.6 kohm | 1082 | 32.3 |
| 2 | cmim 17 um | 977 | 34.9 |
| 3 | cmim 20 um | 922 | 36.3 |
| 4 | cmim 11.5 um and an input pole of 10 kohm with 14 um cmim | 951 | 37.6 |
| 5 | cmim 14.5 um (kept) | 1028 | 33.6 |

At fast_hot the kept design peaks at 35.4 ns (code 6), so it cannot be slowed further. Splitting the
filter into an input and an output pole (attempt 4) is worse at the same peaking time, because the input
resistor adds its own noise. Raising the preamp transconductor's load by 40 % (scratch run, schematic
core) sped the input loop and cost ENC at fixed code (1148 against 1082 e at tt), so the gain A is no
lever at this speed. The ENC row is therefore missed at tt and fast_hot and is listed; closing it needs
a quieter preamp (the input pair and the fold and follower sources, 89 % of the noise power), and with
it a new drawn preamp.

## The shaper expands at large pulses

With the postamp made linear, the pulse bench still showed the gain rising with charge: from -3 % at
2,500 to +6 % at 50,000 electrons at tt, and from -5.5 % to +18.5 % at slow_cold, measured at the shaper
output (OUT against REF). Two causes were found in scratch runs of the schematic core. gm3's pair runs at
0.57 uA with gm/Id near 13, so the 200 mV between OUT and TC at 50,000 electrons nearly steers it fully;
an ideal gm3 in its place cut the rise at 50,000 electrons from +6.0 to +1.6 %. The rest, about -2.4 %
at 2,500 electrons, follows the follower's gm, which rises with the strip current on its 0.5 uA bias.
Replacing the gm3 and gm4 tail sources by ideal ones changed nothing, so the tails are not the cause.

The postamp's pair (14u/1u, moderate inversion, 260 ohm degeneration) compresses softly and takes back
part of the rise, so the linearity row is met at tt and fast_hot (1.9 and 1.4 %), but not at slow_cold
(15.5 %). Widening gm3's linear range at the same gm needs four times its current and a quarter of its
load resistance, which doubles the load's noise. It stays open with the ENC row.

## The output baseline drifts with the shaper's offset

The shaper leaves OUT below REF by 0.2, 0.7 and 3.1 mV at slow_cold, tt and fast_hot, and the postamp
multiplies that by about 3.5. RL1 is drawn 0.44 um shorter than RL2 (1.8 %), which centres the output
baseline on the spread: 2.3, 6.5 and -0.7 mV at tt, slow_cold and fast_hot (pulse bench, extracted core).

## The channel bench's baseline step is not a mismatch figure

Over 30 mismatch samples the channel bench printed baseline steps of 1.1 to 45.9 mV (0.9 to 51.7 mV in the
latest run). Its final baseline is the operating point of the awake core, a second ngspice run, and that
run draws its own mismatch, so the two baselines of a sample belong to two different chips (they correlate
by -0.05, and by -0.01 in the latest run). Against the mean of the record's last 0.4 us the step is at most
0.29 mV (0.31 mV) in every sample (doc/mismatch.md). The locked row is
judged without samples, so its figure stands; under mismatch the step must be read from the record.

The channel bench now takes both figures from one run: the four pulses come 0.5 us apart right after
READY, and the final baseline is the mean of the record from 7.4 to 8.0 us, 2.9 us after the last pulse.
Against the awake operating point of the same netlist (schematic, no mismatch) that mean lies 0.09,
0.03 and 0.46 mV away at tt, slow_cold and fast_hot. The last is not a pulse's residual: G1, released
from D when RUN rises, still settles through RBG and CC (17 us), and IN and the overload catcher's
current follow it. The step against the operating point would be 0.37 mV at fast_hot where the bench
reads 0.83 mV.

## The short power-down deck read the baseline on a pulse

The special case of a 0.3 us PD pulse printed a baseline 4.35 mV off at READY, against 0.19 mV after a
1 us power-down, and the first guess was that some filter node of the bias or the preamp had not
discharged. Scratch runs of the same deck showed otherwise: with no pulses, or with the second pulse
moved away, the step was 0.190 mV. The deck's second pulse came at 5.0 us, 137 ns before the second READY
(5.137 us), so the baseline was read on that pulse's tail, and its first pulse came before the first
READY, so neither pulse could hit. The pulses now follow each READY (2.88 and 5.2 us): the baseline at
READY is 0.18 mV off and each pulse outside the restart gives one hit (`make special`, tt). No circuit
change was needed.

## The preamp's tail mirror set the spread of the active power

Over 30 mismatch samples 5 drew more than 1.8 mW (doc/mismatch.md). A scratch run of the awake chain
with one supply source per block (schematic, tt, 30 samples) put almost all of the spread in the preamp:
its current spread by 70 uA rms about 1140 uA, against 1.3 to 1.6 uA rms in each other block. The
1.05 mA tail and its branches were mirrored 420 to 1 from one 1u/0.25u finger, MPREF, whose threshold
mismatch alone moves the tail by several percent. MPREF is now four such fingers at 9.8 uA, fed by MNP
drawn as a copy of MNIB, so the ratio is 105 to 1 and the tail stays at 2.45 uA a finger: the preamp's
spread falls to 35.5 uA rms for 6.8 uA more current (8 uW). Eight fingers at twice the current gave
29 uA rms, so the rest of the spread is no longer MPREF's, and the four kept are the cheaper choice.

A third attempt took power from the VREF follower in the bias block, which runs at 30 uA so that it can
charge IN and the VREF filter during the wake-up. An NMOS follower sources what its load takes, and its
sink only pulls down, so at 10 uA (MN4 and MN5 one third as wide, VREF unmoved) the channel drew 1.720
instead of 1.743 mW at tt with READY and the hits unchanged, a wake-up baseline within 0.14, 0.10 and
0.26 mV at tt, slow_cold and fast_hot, and 2 of 30 mismatch samples over 1.8 mW instead of 3. It was reverted:
the fix of the design review's R3 fault asks for a VREF buffer of at least 30 uA, which must also pull IN
down when PAD has been driven to a clamp, and the runs here start PAD at the upper clamp only. The
follower stays at 30 uA, and 3 of 30 samples draw 1.811 to 1.830 mW.

## The clamped wake-up was held to a leak-free baseline

The channel bench's clamped case (PAD starting at VDD + 0.5 V, 10 nA of strip leakage through the sleep
and the pulses) printed a baseline step of 2.86 mV at fast_hot, past the 2 mV of the wake-up row. Its
final baseline was the operating point of the awake core without the leakage, so the step held the
leakage's own DC shift (2.03 mV at tt, `make special`), which belongs to the final baseline and not to
the wake-up. The awake point of the clamped case now carries the same 10 nA, and the steps are 0.16,
0.10 and 0.32 mV (`signoff sim signoff/sikel_strip.toml channel_clamped`, drawn core), as from a clean
start.

## Two fault builds at once removed each other's PCell files

A clean-clone CI run failed the c1_unit_cell fault with no catch: its layout build stopped in the kit's
PCell library with "No such file or directory: /tmp/bondpad_code_pre.py". At start-up that library writes
each preprocessed PCell module to the temporary folder under a fixed name and deletes it after import, and
signoff builds the two circuit faults' copies at the same time, so one KLayout deleted the other's files.
Earlier runs had simply not overlapped. Every KLayout run of the Makefile now has its own TMPDIR under
build/tmp.

## One threshold sample stopped on a time step

With the four-finger tail mirror the mismatch draws changed, and the threshold bench's setting run of
sample 7 at slow_cold stopped 4 ns into its transient with "Timestep too small" at the series-noise
source, after the .noise of the same deck. The same deck ran through with the step limited to 50 ps, or
with the print step at 0.05 or 0.2 ns; only the unlimited original failed. The setting transient now
holds its step to 50 ps. On that sample the three variants that ran agree on the baseline (-19.985 mV)
and on the first pulse's peak within 0.005 mV (scratch runs of the CI deck). This is a fragility of
ngspice's step control on one sample, not a change in the circuit.

## The front end reached its noise floor at fast_hot

With the constant-load discriminator the ENC row was missed at tt and fast_hot, and the input pair alone
gave 890 e at fast_hot. We tried the plan's levers once more on the schematic, each time with the
peaking time brought back to the same value (ENC in e at fast_hot, code 6):

| attempt | change | ENC |
|---|---|---|
| 1 | a tail that rises with temperature (a Widlar cell on rhigh and rppd, 1.52 mA at fast_hot against 1.18 mA) | 1143 at 33.1 ns |
| 2 | 1, with VREF rising with temperature and the cascode gates hung from TAIL, so MP1 and MPC1 leave triode at fast_hot | 1118 at 32.5 ns |
| 3 | 2, with degenerated branch sources, wider fold sinks and a follower bias that no longer runs faster than T | 1107 at 33.0 ns |
| 4 | 3, with the shaper slowed to 35 ns | 1023 at 34.9 ns |

Every step helped, but the last one shows the limit: at the longest peaking time the row allows, the
pair still carries 62 % of the noise power and the fold sinks 10 %, because a differential pair adds
two devices' noise for one device's signal, and the sinks must carry the pair's current with less than
0.25 V of degeneration at fast_hot. The pair is at its optimum (800 and 1200 um give 1023 and 1018 e,
and a longer channel is worse), and gm3's loads were already at the limit that slow_cold's headroom
allows (a scratch study of wider degeneration, longer mirrors and body ties found at most 10 e).

## The fold sinks became a second input device

The fix reuses the sinks' current. MNS1's gate (G1) is AC-coupled to IN by a 3.5 pF cap_cmim and takes
its DC from D through 5 Mohm of rhigh, so above about 10 kHz MNS1 is a common-source NMOS input beside
the pair, with its source on VSS and no degeneration, and the transconductance at F1 becomes
gm_p/2 + gm_n for the same current. Below 10 kHz it is the old mirror, so the DC loop is unchanged.
On the schematic the ENC fell from 1023 to 764 e at fast_hot at the same peaking time.

The change removed the cancellation that the mirror had given to common-mode noise: the first attempt
gave 944 e, with the tail (MPT, 214 e), its gate filter (RFP, 241 e) and the cascode bias (MPCB, 289 e)
now among the largest devices. The tail's gate filter got a larger capacitor, the branch sources their
own degenerated bias behind 1 Mohm, and both cascode gates RC filters, each bypassed while RUN is low.
G1 is tied to D while RUN is low, so every run starts with MNS1 at the mirror's current.

## The new bias filters did not settle before RUN at slow_cold

The first wake-up of the new preamp at slow_cold left the output at +686 mV from RUN to 3.3 us and
66 mV off at the end of the record (channel bench, drawn core). The cascode bias charged 2 pF through
1.6 uA and the branch sources' filter through a 1 um switch with 0.58 V of gate drive, so VCAS was at
0.14 V instead of 0.58 V when RUN rose. The fold was off, D had risen to VDD, G1 had followed it, and
after RUN G1 could only return through 5 Mohm and 3.5 pF. The filter capacitors are now 0.6 pF (the
tail's 1.2 pF), the cascode bias runs at 5 uA, and the bypass switches and G1's transmission gate are
4 um wide. The baseline at READY is then within 0.52, 0.11 and 0.83 mV at tt, slow_cold and fast_hot, and
ENC rises by 1.5 % at fast_hot (scratch runs of the schematic).

## The Widlar cells leaked in power-down at fast_hot

In power-down the two 160 um Widlar devices of the preamp (MNP, MNL) kept VDD across them with their
gates at VSS and drew 1.8 uA each at fast_hot, so the channel drew 5.3 uA. Each Widlar's source
resistor now returns to VSS through a 10 um switch that opens in power-down, as does the one in the
bias block, and the channel draws 1.4 uA at fast_hot (operating point of the schematic).

## gm3 left saturation on large pulses at slow_cold

With an ideal current source in place of the preamp the shaper peaked at 28.7 ns for 25,000 electrons
at slow_cold against 26.2 ns for 2,500, while tt and fast_hot agreed within 0.3 ns. R3A and R3B, rhigh
at wcs and -20 C, dropped enough that M3A and P3B left saturation during the pulse. At 150 um instead of
180 um both agree within 0.5 ns, the slow_cold corner no longer sets the peaking row, and the gain's
expansion at 50,000 electrons fell from 15.4 to 4.1 % (pulse bench, drawn core). gm3's load noise rises
by about a fifth, 0.4 % of the ENC.

## The channel failed in folders whose path has capital letters

ngspice lowercases the text of a .model line, so the channel netlist's absolute path to the sequencer's
image named a file that did not exist when the checkout's path had capital letters, and d_cosim ran with
no logic. The command benches now link the image into the run folder under its own lowercase name and
give the netlist that name, and a run whose log reports a missing image or mismatched co-simulator
counts fails. tests/test_cosim.py runs the sequencer from a folder with capitals.

That test's planted case, an image that is not the sequencer's, then hung pytest for 20 minutes: after
the mismatched counts, d_cosim hangs in the transient in two runs of five (ngspice 45, five runs of the same
deck). A missing image now fails before ngspice starts, and the benches read ngspice's output as it
comes and stop the run at the mismatch line.

## The overload deck read its peak on the recovery

At slow_cold the 1,000,000-electron deck found its maximum at 1.42 us, on the recovery's overshoot, and
measured the recovery from there. It now takes the pulse's own maximum, within 1 us of its start.

## The noise bench named extracted devices by number

The merged extraction named devices x0, x592 and so on, so the noise budget of the drawn core could not
be read against the schematic. layout/merge.py now gives each extracted device the schematic's name of
the one device with its model and nets (a capacitor also by its plates), and keeps the extracted name
where no single twin exists (the pair's dummy fingers).

## The postamp back at a gain near 8

The postamp ran at a gain of 3.7 where the specification asks for one near 8. A gain of 8 on the old
shaper would ask 0.83 V of the output's 0.71 V range at 50,000 electrons, so the shaper's swing was
halved instead: gm3's pair, its tail and its PMOS loads about twice as wide (M3A and M3B 0.42/2 um, two
fingers), R3A and R3B shortened from 180 to 71.4 um, and Cf from 4.1 to 6.25 um square. The postamp got a
wider, shorter pair (M1 and M2 28/0.5 um) on rhigh degeneration and 25 kohm rppd loads, for 8.68, 8.62
and 8.45 at tt, slow_cold and fast_hot (postamp_gain row, extracted core). Its output capacitors went from
14.5 to 3 um square, because at the doubled load resistance the 250 fF on each output pin already sets
the 5 ns pole; the discriminator's state still moves that pole by under 1 %.

The trade, from sign-off runs of the extracted core at tt, slow_cold and fast_hot, before and after:

| figure | postamp at 4.2 | postamp at 8.6 |
|---|---|---|
| ENC (e) | 774, 726, 819 | 846, 803, 893 |
| gain (mV per 1000 e) | 7.72, 7.42, 7.86 | 7.33, 6.31, 8.45 |
| linearity (%) | 1.2, 4.1, 1.2 | 1.2, 1.6, 1.9 |
| peaking, 25,000 e (ns) | 32.6, 32.3, 33.8 | 31.9, 31.5, 33.0 |

ENC rose by 9 to 11 %, more than the 4 % that the plan expected, because the shaper's own noise is no
longer small against its halved signal: it now carries 28 to 32 % of the noise power. The enc row still holds with 107 e to spare at fast_hot, so the gain of
8.6 is kept, and the linearity row is met at every corner.

## The postamp's output pole rests on the pin load

With 25 kohm loads the postamp's 5 ns output pole needs about 200 fF on each output, and the 250 fF
load that the benches put on OUTP and OUTN already gives it. The cap_cmim on each output is therefore
only 3 um square, against the architecture's rule of five times the discriminator's input (about
180 fF). The discriminator's state still moves the pole by under 1 %, but the shape and the noise now
follow the load that the chip puts on the outputs. From the datasheet bench (2,500-electron pulse at
the best trim code, drawn core):

| load on each output | ENC tt / slow_cold / fast_hot (e) | peaking tt / slow_cold / fast_hot (ns) |
|---|---|---|
| 100 fF | 961 / 918 / 1004 | 29.5 / 29.2 / 30.4 |
| 250 fF | 846 / 803 / 893 | 32.7 / 32.3 / 33.7 |
| 500 fF | 743 / 703 / 790 | 36.4 / 36.0 / 37.6 |

So the specification's rows hold for loads near 250 fF and not for 100 or 500 fF. Restoring the rule
would take postamp loads of about 8 kohm and about three times the postamp's 62 uA tail for the same
gain, some 0.15 mW more than the 0.10 mW left under the 1.8 mW row at tt. It stays open in signoff/pending, and the
datasheet gives the load as an operating condition.

## The channel peaked late at 85 C

The peaking_hot row runs the pulse bench at 85 C with typical and slow transistors at both ends of the
supply. Before any change it failed on the drawn core: 37.7 and 35.8 ns at tt with 1.14 and 1.26 V, 41.0
and 38.5 ns at ss with wcs passives (sign-off simulation of the row, extracted core). The sign-off corners
pair 85 C only with ff transistors and bcs passives, which hid it.

Heating each block alone from 27 to 85 C at tt adds 4.8 ns, 3.0 of it in the shaper (Cf over gm3, C1 with
gm4) and 1.2 in the preamp's input pole. But the temperature is not what sets the row: ss with wcs
passives at 1.14 V and fast_hot (ff, bcs, 1.26 V) are both at 85 C, and their ratio of peaking times
was 1.24. Starting from fast_hot on the schematic, wcs resistors add 2.7 ns (postamp rppd 1.5, preamp
and shaper rhigh 1.0 and 0.9, preamp rppd -0.4), wcs capacitors 2.9 ns, 1.14 V instead of 1.26 V 1.7 ns
(2.3 at ss) and ss transistors 0.5 ns. At ss and 1.14 V the preamp alone lost 3.3 ns: its fold sources
MP4 entered triode, the follower's mirror MNWB carried 2.3 uA against 3.0 uA at fast_hot, and the tail
MPT lost current to its own output conductance; in the shaper, M2A left saturation. The other side of the
window is ENC at the fast points: at fast_hot it rises about 3.8 % for each ns that fast_hot is made
faster, and the crossings (below) found a second such point.

Three attempts, on the schematic (peaking of the 25,000 e pulse in ns at tt, slow_cold, tt at 85 C and
1.14 V, ss at 85 C and 1.14 V, ss at 85 C and 1.26 V, fast_hot; ENC at fast_hot in e):

| attempt | change | peaking (ns) | ENC |
|---|---|---|---|
| before | | 31.6, 31.0, 37.6, 40.6, 38.3, 32.9 | 907 |
| 1 | MNF 12 um in three fingers; the fold, follower and sink degeneration resistors shorter; VREF 16 % lower; MNCB 1.2 um | 30.2, 29.8, 35.1, 37.7, 36.3, 31.3 | 950 |
| 2 | 1, with the shaper biased from the bias block's Widlar current, so that gm3 and gm4 hold over temperature | 30.1, 30.6, 34.1, 37.3, 35.7, 29.9 | 1013 |
| 3 | 1, with the follower's mirror on a finger of MNIB behind a cascode MNWC, P2A and P2B 8 um, the shaper's bias 12 % higher and R3A, R3B shortened to match, and the postamp's bleed devices wider | 29.4, 28.6, 33.9, 36.3, 35.1, 30.7 | 967 |

Holding gm over temperature (attempt 2) is what the row seems to ask for, but the Widlar current carries
the rppd spread and rises at fast_hot, so fast_hot ran faster and its ENC passed the row, while ss at
1.14 V gained only 0.4 ns. It was dropped. Attempt 3 narrows the spread instead: the follower's current
now follows the input branch, and the fold sources keep saturation at ss and 1.14 V. On the way the tail
MPT, MPREF and MPCB got rppd source degeneration, which cut MPT's share of the noise power from 5.2 to
1.9 % (ENC at fast_hot 950 to 935 e), and two side effects were mended: the higher shaper bias made the
shaper expand at slow_cold (R3A and R3B shortened from 71.4 to 63.75 um), and at fast_hot the postamp's
bleed devices PB1 and PB2 reached triode at 0.19 V of swing (now 72 um in 36 fingers). Making the preamp's
Widlar resistors rppd for their smaller spread was tried and dropped: it added 0.12 mW.

The crossings run of attempt 3 on the drawn core then showed the price at the fast end: ss at -20 C with
bcs passives peaked at 24.8 ns and its ENC rose from 968 to 1035 e, past the row. Every device rose
alike from slow_cold to that crossing (MNS1 420 to 503 e, the protection resistor 178 to 211 e), so it
is the shaper's bandwidth, not one device. A Widlar current cannot slow that crossing against ss at 85 C
either: on rppd it falls by 16 % from 27 to -20 C, but bcs raises it by 11 %. The shaper's bias went
back to 10 uA (MP2 8 um): 994 e at 25.5 ns at that crossing, and ss at 85 C and 1.14 V from 36.7 to 37.6
ns (scratch runs of the drawn core). The shaper's gain rose by 6 % with it, and the postamp compressed a
50,000 e pulse by 2.1 % at fast_hot, past the project's 2 %. The differential output cancels the
even-order part (OUTP fell 4.4 % on its bleed, OUTN not at all), so the rest is the pair's: RS1 and RS2
went from 2.2 to 3.0 um (1.1 kohm), for 1.2 % (scratch runs at fast_hot; lowering the output's common
mode instead moved the compression to the cascodes K1 and K2). The postamp's gain fell to 7.72, 7.44 and
7.79 at tt, slow_cold and fast_hot, from 8.68, 8.62 and 8.45.

On the drawn core (sign-off runs with this change and before it) the 25,000 e pulse peaks at
30.6, 30.0 and 31.8 ns at tt, slow_cold and fast_hot (31.9, 31.5 and 33.0 before), and at 85 C at 35.2
and 34.3 ns with tt at 1.14 and 1.26 V and 37.8 and 36.6 ns with ss and wcs passives (37.7, 35.8, 41.0
and 38.5 before). ENC is 864, 828 and 906 e (846, 803 and 893), 995 e at the fastest crossing (968), the
gain 6.53, 5.40 and 7.88 mV per 1000 e (7.33, 6.31 and 8.45), and the active power at tt 1.71 mW (1.70).
The peaking row still misses at ss and 85 C, by 1.8 ns at 1.14 V and 0.6 ns at 1.26 V, and stays in
signoff/pending: between that point and the fastest crossing the peaking time spreads by 1.48 times, and
the ENC row at the one and the peaking row at the other leave room for 1.41.

## Wide devices had their middles out of a tie's reach

The layout script puts a substrate tie at each end of a group and between blocks every 15 um, but a
single block wider than about 40 um keeps its middle more than 20 um from both: the preamp's bias mirrors
MNP and MNL (32 fingers of 5 um, 44 um of diffusion) and the shaper's tail M2T (20 fingers of 2 um, 48
um) broke LU.b, which asks it of every part of N+Activ. The kit's KLayout deck passed them, because it
keeps only diffusions that touch no tie's 20 um reach at all. The three are now split into two units with
a tie between, and layout/latchup.py reads the rule part by part (tests/test_latchup.py, which also draws
the shaper's tail as one block again and expects it found). P+Activ in the n-wells to their ties (LU.a)
holds in both cells under the same reading (scratch check). The split moved the sign-off figures little:
ENC at tt from 864 to 863 e, the tail from 0.35, 1.69 and 0.70 % to 0.33, 1.67 and 0.67 %, the gm2 loop's
margins up by 0.1 degree, the fastest crossing's ENC from 995 to 994 e (sign-off and crossings runs with
and before the change). Figures over mismatch moved more (the threshold bench's baseline spread at tt
from 28.9 to 24.4 mV over its 8 samples): the extracted devices now come out in another order, which
hands each device other draws.
