sikel-strip channel from a clamped PAD: PAD starts at VDD + 0.5 V with 10 nA of strip leakage
.include channel.inc
.param padstart={vdd+0.5} leakage=10n
.end
