sikel-strip postamp: its own differential gain inside the awake channel, with the discriminator as load
.include ../netlist/sikel_strip.spice
.include core.inc

.control
save v(outp) v(outn) v(xdut.xchain.shout) v(xdut.xchain.shref)
ac dec 20 10k 10meg
let gain = mag(v(outp) - v(outn)) / mag(v(xdut.xchain.shout) - v(xdut.xchain.shref))
let postamp_gain = -1
meas ac postamp_gain find gain at=100k
if postamp_gain < 0
  echo "error: the gain measure failed"
  quit 1
end
print postamp_gain
.endc
.end
