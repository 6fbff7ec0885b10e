* awake chain for the loop benches; the deck instantiates it with its own cut
.include awake_chain.inc

* strip
cstrip pad 0 5p

.include loop_measure.inc
