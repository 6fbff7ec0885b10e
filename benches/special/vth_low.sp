sikel-strip special case: VTH 30 mV below VTHREF, under the output baseline
.include ../../netlist/sikel_strip.spice
.include ../threshold_core.inc
.param trimcode=2

.control
* VTH is set from VTHREF at the operating point
op
let setting = v(vthref) - 30m
set setting = "$&setting"
alterparam vthvalue = $setting
reset

save v(outp) v(outn) v(hit) v(vth) v(vthref)
tran 0.2n 5u
let output = v(outp) - v(outn)
let threshold = v(vth) - v(vthref)
let half = 0.6

let baseline = -1e30
let level = -1e30
let hit_lowest = -1e30
let hit_highest = -1e30
let top = -1e30
meas tran baseline avg output from=100n to=290n
meas tran level avg threshold from=100n to=5u
meas tran hit_lowest min v(hit) from=100n to=5u
meas tran hit_highest max v(hit) from=100n to=5u
meas tran top max output from=300n to=600n
if baseline < -1e29 or level < -1e29 or hit_lowest < -1e29 or hit_highest < -1e29 or top < -1e29
  echo "error: a measure failed"
  quit 1
end

* HIT edges either way over the record after the first 100 ns
let above = v(hit) gt half
let last = length(above) - 1
let previous = length(above) - 2
let change = abs(above[1,$&last] - above[0,$&previous])
let window = time[1,$&last] gt 100n
let hit_edges = mean(change * window) * length(change)

let baseline_mv = 1e3 * baseline
let threshold_mv = 1e3 * level
let margin_mv = 1e3 * (baseline - level)
let pulse_peak_mv = 1e3 * (top - baseline)
let hit_lowest_v = hit_lowest
let hit_highest_v = hit_highest
print baseline_mv threshold_mv margin_mv pulse_peak_mv hit_lowest_v hit_highest_v hit_edges
.endc
.end
