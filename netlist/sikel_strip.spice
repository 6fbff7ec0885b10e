* sikel-strip channel netlist

* analog chain: the six leaf cells
* IN and SENSE, VG and VGSENSE are the two loop-break points; sikel_strip_core ties each pair.
.subckt sikel_strip_chain PAD IN SENSE VG VGSENSE OUTP OUTN HIT VTH VTHREF TRIM0 TRIM1 TRIM2
+ EN ENB RUN RUNB HIT_EN IREF VDD VSS
xprotection PAD IN VDD VSS protection
xpreamp IN SENSE VG VREF IB_PRE EN ENB RUN RUNB VDD VSS preamp
xshaper VG VGSENSE SHOUT SHREF TRIM0 TRIM1 TRIM2 RUN RUNB IB_SH EN ENB VDD VSS shaper
xpostamp SHOUT SHREF OUTP OUTN IB_POST EN ENB VDD VSS postamp
xdiscriminator OUTP OUTN VTH VTHREF HIT_EN HIT IB_DISC EN ENB VDD VSS discriminator
xbias IREF VREF VTHREF IB_PRE IB_SH IB_POST IB_DISC EN ENB RUNB VDD VSS bias
.ends sikel_strip_chain

* CMOS inverter for the control lines
.subckt sikel_inverter A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends sikel_inverter

* channel without the sequencer: BIAS_EN, RUN and HIT_EN are CMOS inputs
.subckt sikel_strip_core PAD OUTP OUTN HIT VTH VTHREF TRIM0 TRIM1 TRIM2 BIAS_EN RUN_IN HIT_EN_IN
+ IREF VDD VSS
xenb BIAS_EN ENB VDD VSS sikel_inverter
xen ENB EN VDD VSS sikel_inverter
xrunb RUN_IN RUNB VDD VSS sikel_inverter
xrun RUNB RUN VDD VSS sikel_inverter
xhitb HIT_EN_IN HIT_ENB VDD VSS sikel_inverter
xhit HIT_ENB HIT_EN VDD VSS sikel_inverter
xchain PAD IN IN VG VG OUTP OUTN HIT VTH VTHREF TRIM0 TRIM1 TRIM2 EN ENB RUN RUNB HIT_EN IREF VDD VSS
+ sikel_strip_chain
.ends sikel_strip_core

* the hard macro: core and wake-up sequencer
.subckt sikel_strip PAD OUTP OUTN HIT VTH VTHREF TRIM0 TRIM1 TRIM2 PD CLK READY IREF VDD VSS
* one threshold, so no input passes through X: Verilog takes 0 to X and X to 1 as two rising edges
.model sikel_bit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sikel_level dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=1n t_fall=1n)
.model sikel_wakeup d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wakeup_cosim.vvp"]
abits [PD CLK] [pd_bit clk_bit] sikel_bit
* d_cosim maps a vector MSB first: inputs[1] is PD, outputs[3] is READY
asequencer [pd_bit clk_bit] [ready_bit hit_en_bit run_bit bias_en_bit] sikel_wakeup
alevels [ready_bit hit_en_bit run_bit bias_en_bit] [ready_raw hit_en_raw run_raw bias_en_raw] sikel_level
xreadyb ready_raw READYB VDD VSS sikel_inverter
xready READYB READY VDD VSS sikel_inverter
xcore PAD OUTP OUTN HIT VTH VTHREF TRIM0 TRIM1 TRIM2 bias_en_raw run_raw hit_en_raw IREF VDD VSS
+ sikel_strip_core
.ends sikel_strip
