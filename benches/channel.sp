sikel-strip channel: wake-up from power-down with the sequencer, then four 25,000-electron pulses
.include channel.inc
.end
