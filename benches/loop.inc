* awake chain for the loop benches; the deck instantiates it with its own cut
.include ../netlist/sikel_strip.spice

* supply, reference and the awake control levels
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
ven en_source 0 {vdd}
ren en_source en 100
venb enb_source 0 0
renb enb_source enb 100
vrun run_source 0 {vdd}
rrun run_source run 100
vrunb runb_source 0 0
rrunb runb_source runb 100
vhiten hit_en_source 0 {vdd}
rhiten hit_en_source hit_en 100
* trim code 2, the nominal Rtc
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
vvth vth 0 0.9

* strip
cstrip pad 0 5p

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f

.include loop_measure.inc
