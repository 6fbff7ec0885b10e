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
at 25,000 electrons was 7.81, 7.49 and 6.78 mV per 1000 electrons at tt. The channel still meets every row;
the discriminator's input stage is being reworked for a load that does not move.
