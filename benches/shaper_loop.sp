sikel-strip shaper loop: gm2 loop broken at its input, with the whole chain around it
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

* voltage injection from the summing node VG into the gate of gm2
vinject vgsense vg dc 0 ac 1
xdut pad in in vg vgsense outp outn hit vth vthref trim0 trim1 trim2 en enb run runb hit_en iref vdd 0
+ sikel_strip_chain

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f

.control
save v(vg) v(vgsense)
ac dec 40 1k 100g
let loop = -v(vg)/v(vgsense)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
meas ac dc_gain_db find loop_db at=1k
let phase_margin_deg = 180 + phase_at_crossover
print crossover phase_margin_deg dc_gain_db
.endc
.end
