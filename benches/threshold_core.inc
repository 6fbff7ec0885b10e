* awake core for the threshold bench: four 10,000-electron pulses and seeded strip noise
.param nelectrons=10000
.param charge={10*nelectrons*1.602177e-19}
.param ipeak={charge/199n}
.param trimcode=2 vthvalue=0.9
.param pulse1=300n pulse2=100u pulse3=100u pulse4=100u
.param noisestep=2n seriessigma=0 parallelsigma=0 seriesac=0 parallelac=0 stripac=1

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
vvth vth_source 0 {vthvalue}
rvth vth_source vth 1k

xdut pad outp outn hit vth vthref trim0 trim1 trim2 bias_en run hit_en iref vdd 0 sikel_strip_core

* strip behind the series noise, parallel noise at PAD
cstrip strip 0 5p
istrip1 strip 0 dc 0 ac {stripac} exp(0 {ipeak} {pulse1} 1n {pulse1} 200n)
istrip2 strip 0 exp(0 {ipeak} {pulse2} 1n {pulse2} 200n)
istrip3 strip 0 exp(0 {ipeak} {pulse3} 1n {pulse3} 200n)
istrip4 strip 0 exp(0 {ipeak} {pulse4} 1n {pulse4} 200n)
vseries pad strip dc 0 ac {seriesac} trrandom(2 {noisestep} 0 {seriessigma} 0)
iparallel pad 0 dc 0 ac {parallelac} trrandom(2 {noisestep} 0 {parallelsigma} 0)

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
