sikel-strip preamp loop: IN loop cut at the transconductor's input, 5 pF strip, shaper as the load
.include loop.inc
xdut pad returned driven vg vg outp outn hit vth vthref trim0 trim1 trim2 en enb run runb hit_en iref vdd 0
+ sikel_strip_chain
.end
