* Tian's double injection and the phase margin, shared by the loop benches; the including deck names
* the two nodes of its cut 'returned' and 'driven'
.param vac=1 iac=0
* Tian's double injection: the loop is cut between the node that returns the signal and the gate it drives
vinject driven returned dc 0 ac {vac}
iinject 0 driven dc 0 ac {iac}

.control
save v(returned) v(driven) i(vinject)
ac dec 40 1k 100g
let voltage_ratio = -v(returned)/v(driven)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 100g
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let low_phase_deg = loop_phase[0]
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
meas ac dc_gain_db find loop_db at=1k
* the continuous phase can reach the crossover through lead as well as lag, so it is taken into (-360, 0]
let phase_margin_deg = 180 + phase_at_crossover + 360*floor(-phase_at_crossover/360)
print crossover phase_margin_deg dc_gain_db low_phase_deg
.endc
