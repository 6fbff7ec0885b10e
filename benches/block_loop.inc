* The drawn preamp and shaper alone, awake, for the drawn core's loop benches; the deck adds its own cut.
* Only drawn cells stand here. Their neighbours are the bench's: the bias block's outputs are 10 uA
* sources from VDD (its mirrors copy IREF 1:1) and a 0.40 V VREF through 1 kohm (0.395 to 0.408 V in the
* whole chain at tt, slow_cold and fast_hot); the postamp's inputs are 130 fF each (an AC run of the
* postamp schematic at its shaper DC levels gave 126 to 137 fF over the three corners). The whole chain
* around the drawn core is judged by the same two loops in signoff/sikel_strip.toml.

vdd vdd 0 {vdd}
* bias outputs: sources from VDD into the blocks' diode-connected inputs
ibpre vdd ib_pre 10u
ibsh vdd ib_sh 10u
vvref vref_source 0 0.40
rvref vref_source vref 1k
* the bias block's 8 pF filter on VREF
cvref vref 0 8p

.include loop_levels.inc

* the postamp's input pair as the shaper's load
cshout shout 0 130f
cshref shref 0 130f

.include loop_measure.inc
