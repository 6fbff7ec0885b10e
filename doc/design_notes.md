# Design notes

Failures met while building the channel, each with its cause and fix.

## The sequencer counted every clock twice in ngspice

In the first channel run READY rose 0.71 us after the release instead of 1.45 us. The adc_bridge that turns
PD and CLK into logic levels had separate low and high thresholds (0.5 and 0.7 V), so each edge passed
through X for about 0.2 ns. Verilog takes both 0 to X and X to 1 as a rising edge, so the synchroniser and
the counter advanced twice per clock. A 1 ns time step hid it, since both changes then fell in one step.
Both thresholds now sit at VDD/2, and READY rises 1.437 us after PD falls (standalone d_cosim run at tt).
