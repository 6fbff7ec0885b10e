* awake chain for the loop benches; the deck instantiates it with its own cut
.include ../netlist/sikel_strip.spice

* supply, reference and the awake control levels
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
.include loop_levels.inc
vhiten hit_en_source 0 {vdd}
rhiten hit_en_source hit_en 100
vvth vth 0 0.9

* strip
cstrip pad 0 5p

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f

.include loop_measure.inc
