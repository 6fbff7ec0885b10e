* whole channel from power-down with a second PD pulse, beside an awake core that holds the final baseline
.param nelectrons=25000
.param charge={10*nelectrons*1.602177e-19}
.param ipeak={charge/199n}
.param trimcode=2 sleepstart=3.03u sleepstop=4u pulse1=3u pulse2=6u

* supply and reference, one each for the channel and the awake core so that i(vdd) is the channel's own
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
vddawake vddawake 0 {vdd}
irefawake vddawake irefawake 10u

* PD released at 1 us and raised again from sleepstart to sleepstop, 40 MHz clock, both through 100 ohm
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {sleepstart} 0 {sleepstart+1n} {vdd} {sleepstop} {vdd} {sleepstop+1n} 0)
rpd pd_source pd 100
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclk clk_source clk 100

* static pins of both, threshold 60 mV above each one's VTHREF
vtrim0 trim0_source 0 {vdd*(trimcode-2*floor(trimcode/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(trimcode/4)}
rtrim2 trim2_source trim2 1k
evth vth_source 0 vthref 0 1
vthoffset vth_offset vth_source 60m
rvth vth_offset vth 1k
evthawake vthawake_source 0 vthrefawake 0 1
vthoffsetawake vthawake_offset vthawake_source 60m
rvthawake vthawake_offset vthawake 1k
* the awake core's controls, high from the start
ven en_source 0 {vdd}
renawake en_source enawake 100
renrun en_source runawake 100
renhit en_source hitenawake 100

* strips, with two 25,000-electron pulses on the channel and none on the awake core
cstrip pad 0 5p
istrip1 pad 0 exp(0 {ipeak} {pulse1} 1n {pulse1} 200n)
istrip2 pad 0 exp(0 {ipeak} {pulse2} 1n {pulse2} 200n)
cstripawake padawake 0 5p

xdut pad outp outn hit vth vthref trim0 trim1 trim2 pd clk ready iref vdd 0 sikel_strip
xawake padawake outpawake outnawake hitawake vthawake vthrefawake trim0 trim1 trim2 enawake runawake
+ hitenawake irefawake vddawake 0 sikel_strip_core

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
cready ready 0 20f
coutpawake outpawake 0 250f
coutnawake outnawake 0 250f
chitawake hitawake 0 20f
