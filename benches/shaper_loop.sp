sikel-strip shaper loop: gm2 loop cut at its input, with the whole chain around it
.include loop.inc
xdut pad in in returned driven outp outn hit vth vthref trim0 trim1 trim2 en enb run runb hit_en iref vdd 0
+ sikel_strip_chain
.end
