* awake control levels of the loop benches through 100 ohm, as the inverters drive them, and trim code 2
ven en_source 0 {vdd}
ren en_source en 100
venb enb_source 0 0
renb enb_source enb 100
vrun run_source 0 {vdd}
rrun run_source run 100
vrunb runb_source 0 0
rrunb runb_source runb 100
* trim code 2, the nominal Rtc
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
