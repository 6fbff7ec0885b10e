sikel-strip special case: a 1,000,000-electron pulse at 100 ns
.include ../../netlist/sikel_strip.spice
.include ../core.inc
.param nelectrons=1e6 trimcode=2

.control
save v(outp) v(outn) v(xdut.in)
tran 0.2n 4u
let output = v(outp) - v(outn)

let baseline = -1e30
let top = -1e30
let bottom = -1e30
let in_lowest = -1e30
let outp_highest = -1e30
let outn_lowest = -1e30
meas tran baseline avg output from=50n to=99n
* the pulse's own maximum, within 1 us of its start: the recovery can swing higher later (slow_cold)
meas tran top max output from=100n to=1.1u
meas tran outp_highest max v(outp) from=100n to=4u
meas tran outn_lowest min v(outn) from=100n to=4u
meas tran in_lowest min v(xdut.in) from=100n to=4u
if baseline < -1e29 or top < -1e29 or outp_highest < -1e29 or outn_lowest < -1e29 or in_lowest < -1e29
  echo "error: a level measure failed"
  quit 1
end

* The saturated top is flat, so the peak is where the output first comes within 1 uV of its maximum.
let below_top = output - top + 1u
let peak_time = -1e30
meas tran peak_time when below_top=0 cross=1 from=100n
if peak_time < -1e29
  echo "error: the peak time measure failed"
  quit 1
end
meas tran bottom min output from=$&peak_time to=4u

* recovery at the last exit from the 2 mV band around the baseline
let deviation = abs(output - baseline)
let end_deviation = -1e30
let later = peak_time + 2u
let deviation_later = -1e30
let recovered = -1e30
meas tran end_deviation avg deviation from=3.9u to=4u
meas tran deviation_later find deviation at=$&later
meas tran recovered when deviation=2m cross=last from=$&peak_time
if bottom < -1e29 or end_deviation < -1e29 or deviation_later < -1e29 or recovered < -1e29
  echo "error: a recovery measure failed"
  quit 1
end
if end_deviation > 2m
  echo "error: the output is not back within 2 mV at the end of the record"
  quit 1
end

let baseline_mv = 1e3 * baseline
let peak_mv = 1e3 * (top - baseline)
let peaking_ns = 1e9 * (peak_time - 100n)
let undershoot_mv = 1e3 * (baseline - bottom)
let outp_highest_v = outp_highest
let outn_lowest_v = outn_lowest
let in_lowest_v = in_lowest
let deviation_2us_mv = 1e3 * deviation_later
let recovery_us = 1e6 * (recovered - peak_time)
print baseline_mv peak_mv peaking_ns undershoot_mv outp_highest_v outn_lowest_v in_lowest_v
print deviation_2us_mv recovery_us
.endc
.end
