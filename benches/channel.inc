* whole channel from power-down, with the sequencer
.param nelectrons=25000
.param charge={10*nelectrons*1.602177e-19}
.param ipeak={charge/199n}
.param padstart=0 leakage=0 trimcode=2

* supply and reference
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u

* PD released at 1 us, 40 MHz clock, both through 100 ohm
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_source pd 100
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclk clk_source clk 100

* static pins: trim code 2 (nominal Rtc), threshold 60 mV above VTHREF as the chip's DAC would set it
vtrim0 trim0_source 0 {vdd*(trimcode-2*floor(trimcode/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(trimcode/4)}
rtrim2 trim2_source trim2 1k
evth vth_source 0 vthref 0 1
vthoffset vth_offset vth_source 60m
rvth vth_offset vth 1k

* strip with its leakage, four pulses 0.5 us apart after READY, then 3.5 us of quiet for the final baseline
cstrip pad 0 5p
ileak pad 0 {leakage}
istrip1 pad 0 exp(0 {ipeak} 3u 1n 3u 200n)
istrip2 pad 0 exp(0 {ipeak} 3.5u 1n 3.5u 200n)
istrip3 pad 0 exp(0 {ipeak} 4u 1n 4u 200n)
istrip4 pad 0 exp(0 {ipeak} 4.5u 1n 4.5u 200n)
.ic v(pad)={padstart}

xdut pad outp outn hit vth vthref trim0 trim1 trim2 pd clk ready iref vdd 0 sikel_strip

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f
cready ready 0 20f
