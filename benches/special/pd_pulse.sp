sikel-strip special case: PD raised during a 25,000-electron pulse, then a second wake-up
.include ../../netlist/sikel_strip.spice
.include sleep.inc
.param sleepstart=3.03u sleepstop=4u pulse1=3u pulse2=6u

.control
save v(pd) v(ready) v(hit) v(outp) v(outn) v(outpawake) v(outnawake) i(vdd)
tran 0.2n 6.5u
let output = v(outp) - v(outn)
let awake = v(outpawake) - v(outnawake)
let supply = abs(i(vdd))
let half = 0.6

* PD edges
let released = -1e30
let asserted = -1e30
let rereleased = -1e30
meas tran released when v(pd)=half fall=1
meas tran asserted when v(pd)=half rise=1 from=1.5u
meas tran rereleased when v(pd)=half fall=2
if released < -1e29 or asserted < -1e29 or rereleased < -1e29
  echo "error: a PD edge measure failed"
  quit 1
end

* power-down level before the first release, and the supply after PD rises again
let before = released - 500n
let before_end = released - 50n
let at_100ns = asserted + 100n
let at_500ns = asserted + 500n
let sleep_end = rereleased - 50n
let first_sleep = -1e30
let sleep_100ns = -1e30
let sleep_late = -1e30
let awake_supply = -1e30
let off_time = -1e30
meas tran first_sleep avg supply from=$&before to=$&before_end
meas tran awake_supply avg supply from=2.7u to=2.98u
meas tran sleep_100ns find supply at=$&at_100ns
meas tran sleep_late avg supply from=$&at_500ns to=$&sleep_end
meas tran off_time when supply=2u cross=last from=$&asserted to=$&sleep_end
if first_sleep < -1e29 or awake_supply < -1e29 or sleep_100ns < -1e29 or sleep_late < -1e29 or off_time < -1e29
  echo "error: a supply measure failed"
  quit 1
end

* HIT and READY as PD rises
let hit_at_pd = -1e30
let hit_off = -1e30
let ready_off = -1e30
let from_pd = asserted - 5n
meas tran hit_at_pd find v(hit) at=$&asserted
meas tran hit_off when v(hit)=half fall=1 from=$&from_pd
meas tran ready_off when v(ready)=half fall=1 from=$&from_pd
if hit_at_pd < -1e29 or hit_off < -1e29 or ready_off < -1e29
  echo "error: a HIT or READY measure failed"
  quit 1
end

* the second wake-up
let ready_first = -1e30
let ready_again = -1e30
meas tran ready_first when v(ready)=half rise=1 from=$&released
meas tran ready_again when v(ready)=half rise=1 from=$&rereleased
if ready_first < -1e29 or ready_again < -1e29
  echo "error: a READY rise measure failed"
  quit 1
end
let settled = ready_again + 20n
let at_ready = -1e30
let awake_at_ready = -1e30
meas tran at_ready avg output from=$&ready_again to=$&settled
meas tran awake_at_ready avg awake from=$&ready_again to=$&settled
if at_ready < -1e29 or awake_at_ready < -1e29
  echo "error: a baseline measure failed"
  quit 1
end

* HIT rising edges while PD is high or the channel wakes, and for the later pulse
let above = v(hit) gt half
let last = length(above) - 1
let previous = length(above) - 2
let rising = (above[1,$&last] gt above[0,$&previous])
let stamps = time[1,$&last]
let asleep_window = (stamps gt hit_off) * (stamps lt ready_again)
let pulse_window = (stamps gt 6u) * (stamps lt 6.2u)
let hits_asleep = mean(rising * asleep_window) * length(rising)
let hits_later_pulse = mean(rising * pulse_window) * length(rising)

let pd_current_ua = 1e6 * first_sleep
let active_current_ua = 1e6 * awake_supply
let current_100ns_ua = 1e6 * sleep_100ns
let current_asleep_ua = 1e6 * sleep_late
let currents_off_ns = 1e9 * (off_time - asserted)
let hit_at_pd_v = hit_at_pd
let hit_off_ns = 1e9 * (hit_off - asserted)
let ready_off_ns = 1e9 * (ready_off - asserted)
let ready_first_us = 1e6 * (ready_first - released)
let ready_us = 1e6 * (ready_again - rereleased)
let baseline_step_signed_mv = 1e3 * (at_ready - awake_at_ready)
let baseline_step_mv = abs(baseline_step_signed_mv)
let final_baseline_mv = 1e3 * awake_at_ready
print pd_current_ua active_current_ua current_100ns_ua current_asleep_ua currents_off_ns
print hit_at_pd_v hit_off_ns ready_off_ns ready_first_us ready_us
print baseline_step_mv baseline_step_signed_mv final_baseline_mv hits_asleep hits_later_pulse
.endc
.end
