sikel-strip shaper loop on the drawn preamp and shaper alone: gm2 loop cut at its input, 5 pF strip on IN
.include block_loop.inc
cstrip in 0 5p
xpreamp in in returned vref ib_pre en enb run runb vdd 0 preamp
xshaper returned driven shout shref trim0 trim1 trim2 run runb ib_sh en enb vdd 0 shaper
.end
