sikel-strip preamp loop on the drawn preamp and shaper alone: cut at the transconductor's input, 5 pF strip on IN
.include block_loop.inc
cstrip returned 0 5p
xpreamp returned driven vg vref ib_pre en enb run runb vdd 0 preamp
xshaper vg vg shout shref trim0 trim1 trim2 run runb ib_sh en enb vdd 0 shaper
.end
