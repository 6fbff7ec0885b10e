* awake core with one strip pulse at 100 ns
.param trimcode=0 nelectrons=25000
.param charge={10*nelectrons*1.602177e-19}
* the strip's ion current decays in 200 ns and rises in 1 ns; a delta of charge is 1 ns with a 0.1 ns rise
.param tstrip=200n trise=1n
* EXP gives Q/(tstrip - trise) exp(-t/tstrip) minus its rise, so the whole charge is Q
.param ipeak={charge/(tstrip-trise)}

* supply and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u

* controls through 100 ohm, channel already awake
ven en_source 0 {vdd}
ren en_source bias_en 100
vrun run_source 0 {vdd}
rrun run_source run 100
vhiten hit_en_source 0 {vdd}
rhiten hit_en_source hit_en 100
vtrim0 trim0_source 0 {vdd*(trimcode-2*floor(trimcode/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(trimcode/4)}
rtrim2 trim2_source trim2 1k
vvth vth_source 0 0.9
rvth vth_source vth 1k

* strip: 5 pF and the exponential current pulled out of PAD
cstrip pad 0 5p
* the AC value makes istrip the input of .noise
istrip pad 0 dc 0 ac 1 exp(0 {ipeak} 100n {trise} 100n {tstrip})

xdut pad outp outn hit vth vthref trim0 trim1 trim2 bias_en run hit_en iref vdd 0 sikel_strip_core

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
