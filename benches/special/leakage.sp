sikel-strip special case: 10 nA of strip leakage either way, no pulse
.include ../../netlist/sikel_strip.spice
.include ../core.inc
.param nelectrons=0 trimcode=2

* none, then 10 nA pulled out of PAD (as electrons are), then 10 nA pushed in, with 10 ns edges
ileak pad 0 pwl(0 0 3u 0 3.01u 10n 6u 10n 6.01u -10n)

.control
save v(outp) v(outn) v(xdut.in)
tran 1n 9u
let output = v(outp) - v(outn)

* each level is read over its last microsecond, and over the one before it to show that it has settled
let output_none = -1e30
let output_sink = -1e30
let output_source = -1e30
let early_sink = -1e30
let early_source = -1e30
let in_none = -1e30
let in_sink = -1e30
let in_source = -1e30
meas tran output_none avg output from=2u to=3u
meas tran early_sink avg output from=4u to=5u
meas tran output_sink avg output from=5u to=6u
meas tran early_source avg output from=7u to=8u
meas tran output_source avg output from=8u to=9u
meas tran in_none avg v(xdut.in) from=2u to=3u
meas tran in_sink avg v(xdut.in) from=5u to=6u
meas tran in_source avg v(xdut.in) from=8u to=9u
if output_none < -1e29 or output_sink < -1e29 or output_source < -1e29 or early_sink < -1e29 or early_source < -1e29
  echo "error: an output measure failed"
  quit 1
end
if in_none < -1e29 or in_sink < -1e29 or in_source < -1e29
  echo "error: an input measure failed"
  quit 1
end

let baseline_mv = 1e3 * output_none
let baseline_shift_sink_mv = 1e3 * (output_sink - output_none)
let baseline_shift_source_mv = 1e3 * (output_source - output_none)
let in_shift_sink_mv = 1e3 * (in_sink - in_none)
let in_shift_source_mv = 1e3 * (in_source - in_none)
let drift_sink_mv = 1e3 * abs(early_sink - output_sink)
let drift_source_mv = 1e3 * abs(early_source - output_source)
print baseline_mv baseline_shift_sink_mv baseline_shift_source_mv in_shift_sink_mv in_shift_source_mv
print drift_sink_mv drift_source_mv
.endc
.end
