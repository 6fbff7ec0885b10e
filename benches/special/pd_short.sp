sikel-strip special case: a 300 ns PD pulse on the awake channel restarts the wake-up
.include ../../netlist/sikel_strip.spice
.include sleep.inc
* the first pulse after the first READY (2.84 us) and before PD, the second after the second READY (5.14 us)
* and after the baseline is read there
.param sleepstart=3u sleepstop=3.3u pulse1=2.88u pulse2=5.2u

.control
save v(pd) v(ready) v(hit) v(outp) v(outn) v(outpawake) v(outnawake) v(xdut.bias_en_raw) v(xdut.run_raw)
tran 0.2n 5.5u
let output = v(outp) - v(outn)
let awake = v(outpawake) - v(outnawake)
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

* the sequencer's outputs after the first release, as PD rises, and after the second release
let from_pd = asserted - 5n
let ready_first = -1e30
let run_first = -1e30
let ready_off = -1e30
let run_off = -1e30
let bias_off = -1e30
let bias_again = -1e30
let run_again = -1e30
let ready_again = -1e30
meas tran ready_first when v(ready)=half rise=1 from=$&released
meas tran run_first when v(xdut.run_raw)=half rise=1 from=$&released
meas tran ready_off when v(ready)=half fall=1 from=$&from_pd
meas tran run_off when v(xdut.run_raw)=half fall=1 from=$&from_pd
meas tran bias_off when v(xdut.bias_en_raw)=half fall=1 from=$&from_pd
meas tran bias_again when v(xdut.bias_en_raw)=half rise=1 from=$&rereleased
meas tran run_again when v(xdut.run_raw)=half rise=1 from=$&rereleased
meas tran ready_again when v(ready)=half rise=1 from=$&rereleased
if ready_first < -1e29 or run_first < -1e29 or ready_off < -1e29 or run_off < -1e29 or bias_off < -1e29
  echo "error: a sequencer measure failed before the second release"
  quit 1
end
if bias_again < -1e29 or run_again < -1e29 or ready_again < -1e29
  echo "error: a sequencer measure failed after the second release"
  quit 1
end

* baseline at the second READY against the awake core
let settled = ready_again + 20n
let at_ready = -1e30
let awake_at_ready = -1e30
meas tran at_ready avg output from=$&ready_again to=$&settled
meas tran awake_at_ready avg awake from=$&ready_again to=$&settled
if at_ready < -1e29 or awake_at_ready < -1e29
  echo "error: a baseline measure failed"
  quit 1
end

* HIT rising edges for the pulse before PD, from PD to the second READY, and for the pulse after it
let above = v(hit) gt half
let last = length(above) - 1
let previous = length(above) - 2
let rising = (above[1,$&last] gt above[0,$&previous])
let stamps = time[1,$&last]
let before_window = (stamps gt 2.85u) * (stamps lt 3u)
let asleep_window = (stamps gt asserted) * (stamps lt ready_again)
let after_window = (stamps gt 5.2u) * (stamps lt 5.5u)
let hits_before = mean(rising * before_window) * length(rising)
let hits_asleep = mean(rising * asleep_window) * length(rising)
let hits_after = mean(rising * after_window) * length(rising)

let ready_first_us = 1e6 * (ready_first - released)
let run_first_us = 1e6 * (run_first - released)
let ready_off_ns = 1e9 * (ready_off - asserted)
let run_off_ns = 1e9 * (run_off - asserted)
let bias_en_off_ns = 1e9 * (bias_off - asserted)
let bias_en_restart_us = 1e6 * (bias_again - rereleased)
let run_restart_us = 1e6 * (run_again - rereleased)
let ready_restart_us = 1e6 * (ready_again - rereleased)
let baseline_step_signed_mv = 1e3 * (at_ready - awake_at_ready)
let baseline_step_mv = abs(baseline_step_signed_mv)
print ready_first_us run_first_us ready_off_ns run_off_ns bias_en_off_ns
print bias_en_restart_us run_restart_us ready_restart_us baseline_step_mv baseline_step_signed_mv
print hits_before hits_asleep hits_after
.endc
.end
