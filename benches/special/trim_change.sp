sikel-strip special case: the trim code changed from 2 to 5 on the awake core
.include ../../netlist/sikel_strip.spice
.param trimfrom=2 trimto=5 change=1u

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
vvth vth_source 0 0.9
rvth vth_source vth 1k

* every trim bit steps at the same time with a 1 ns edge, through 1 k as in the other benches
.param bit0from={vdd*(trimfrom-2*floor(trimfrom/2))} bit0to={vdd*(trimto-2*floor(trimto/2))}
.param bit1from={vdd*(floor(trimfrom/2)-2*floor(trimfrom/4))} bit1to={vdd*(floor(trimto/2)-2*floor(trimto/4))}
.param bit2from={vdd*floor(trimfrom/4)} bit2to={vdd*floor(trimto/4)}
vtrim0 trim0_source 0 pwl(0 {bit0from} {change} {bit0from} {change+1n} {bit0to})
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 {bit1from} {change} {bit1from} {change+1n} {bit1to})
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 {bit2from} {change} {bit2from} {change+1n} {bit2to})
rtrim2 trim2_source trim2 1k

* strip without a pulse
cstrip pad 0 5p

xdut pad outp outn hit vth vthref trim0 trim1 trim2 bias_en run hit_en iref vdd 0 sikel_strip_core

* loads
coutp outp 0 250f
coutn outn 0 250f
chit hit 0 20f

.control
* final baseline from the operating point at the new code
alterparam trimfrom = 5
reset
op
let final = v(outp) - v(outn)
let final_supply = abs(i(vdd))
set final = "$&final"
set final_supply = "$&final_supply"

alterparam trimfrom = 2
reset
save v(outp) v(outn) v(hit) i(vdd)
tran 0.2n 4u
let output = v(outp) - v(outn)
let supply = abs(i(vdd))
let final = $final
let final_supply = $final_supply

let before = -1e30
let end_level = -1e30
let highest = -1e30
let lowest = -1e30
let supply_before = -1e30
let supply_end = -1e30
let hit_highest = -1e30
meas tran before avg output from=0.5u to=0.99u
meas tran end_level avg output from=3.5u to=4u
meas tran highest max output from=1u to=4u
meas tran lowest min output from=1u to=4u
meas tran supply_before avg supply from=0.5u to=0.99u
meas tran supply_end avg supply from=3.5u to=4u
meas tran hit_highest max v(hit) from=0.1u to=4u
if before < -1e29 or end_level < -1e29 or highest < -1e29 or lowest < -1e29
  echo "error: an output measure failed"
  quit 1
end
if supply_before < -1e29 or supply_end < -1e29 or hit_highest < -1e29
  echo "error: a supply or HIT measure failed"
  quit 1
end

* settling at the last exit from the 2 mV band around the final baseline
let deviation = abs(output - final)
let end_deviation = -1e30
let settled = -1e30
let largest_deviation = -1e30
meas tran end_deviation max deviation from=3.5u to=4u
meas tran largest_deviation max deviation from=1u to=4u
* a step smaller than the band never leaves it, so it counts as settled at the change
if largest_deviation < 2m and largest_deviation > -1e29
  let settled = 1u
else
  meas tran settled when deviation=2m cross=last from=1u
end
if end_deviation < -1e29 or settled < -1e29
  echo "error: a settling measure failed"
  quit 1
end
if end_deviation > 2m
  echo "error: the output is not within 2 mV of the final baseline at the end of the record"
  quit 1
end

let baseline_before_mv = 1e3 * before
let final_baseline_mv = 1e3 * final
let step_mv = 1e3 * (final - before)
let highest_mv = 1e3 * highest
let lowest_mv = 1e3 * lowest
let settling_ns = 1e9 * (settled - 1u)
let end_against_final_mv = 1e3 * (end_level - final)
let supply_before_ua = 1e6 * supply_before
let supply_end_ua = 1e6 * supply_end
let supply_final_op_ua = 1e6 * final_supply
let hit_highest_v = hit_highest
print baseline_before_mv final_baseline_mv step_mv highest_mv lowest_mv settling_ns end_against_final_mv
print supply_before_ua supply_end_ua supply_final_op_ua hit_highest_v
.endc
.end
