* supply, reference, awake control levels and loads of a deck that instantiates sikel_strip_chain itself
.include ../netlist/sikel_strip.spice

vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
.include loop_levels.inc
vhiten hit_en_source 0 {vdd}
rhiten hit_en_source hit_en 100
vvth vth 0 0.9

coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
