sikel-strip front end at its operating point: the fold sinks' margin over Vdsat, and the capacitance at IN besides the strip
* Two AC runs with the preamp's loop held. The strip's side (PAD, the protection, IN and all that hangs
* on IN but the transconductor's input) is driven through 1 F, so that the loop keeps its operating
* point. The transconductor's input SENSE has its own AC source through 1 F, and sees IN through 1 kohm
* for its operating point (through 1 Gohm the pair's gate current of about 0.2 nA moved it by 0.2 V).
* Each source's current gives its side's capacitance at 10 MHz, where most of the noise lies; the sum
* is what the input pair's series noise sees besides the strip.
.include awake_chain.inc

vpad pad_drive 0 dc 0 ac 0
cpad pad_drive pad 1
rsense in sense 1k
vsense sense_drive 0 dc 0 ac 0
csense sense_drive sense 1

xdut pad in sense vg vg outp outn hit vth vthref trim0 trim1 trim2 en enb run runb hit_en iref vdd 0
+ sikel_strip_chain

.control
op
* PSP's vdss is the drain voltage at which the channel saturates; the rule is vds >= vdss + 50 mV
let mns1_margin_mv = 1000*(@n.xdut.xpreamp.xmns1.nsg13_lv_nmos[vds] - @n.xdut.xpreamp.xmns1.nsg13_lv_nmos[vdss])
let mns2_margin_mv = 1000*(@n.xdut.xpreamp.xmns2.nsg13_lv_nmos[vds] - @n.xdut.xpreamp.xmns2.nsg13_lv_nmos[vdss])
let fold_sink_margin_mv = min(mns1_margin_mv, mns2_margin_mv)
print mns1_margin_mv mns2_margin_mv fold_sink_margin_mv
alter @vpad[acmag] = 1
ac dec 20 100k 1g
let c_in = -imag(i(vpad))/(2*pi*frequency)
let c_in_farad = -1
meas ac c_in_farad find c_in at=10meg
* a measure stays in its own plot: carry it to the second run's
set cin_in = "$&c_in_farad"
alter @vpad[acmag] = 0
alter @vsense[acmag] = 1
ac dec 20 100k 1g
let c_sense = -imag(i(vsense))/(2*pi*frequency)
let c_sense_farad = -1
meas ac c_sense_farad find c_sense at=10meg
let c_in_farad = $cin_in
if c_in_farad <= 0 or c_sense_farad <= 0
  echo "error: a capacitance measure failed"
  quit 1
end
let cin_in_pf = c_in_farad*1e12
let cin_sense_pf = c_sense_farad*1e12
let cin_pf = cin_in_pf + cin_sense_pf
print cin_in_pf cin_sense_pf cin_pf
.endc
.end
