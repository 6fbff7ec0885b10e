v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=VTH}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=VTHREF}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=HIT_EN}
C {opin.sym} -500 -200 0 0 {name=p6 lab=HIT}
C {ipin.sym} -500 -160 0 0 {name=p7 lab=IB}
C {ipin.sym} -500 -120 0 0 {name=p8 lab=EN}
C {ipin.sym} -500 -80 0 0 {name=p9 lab=ENB}
C {iopin.sym} -500 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -500 0 0 0 {name=p11 lab=VSS}
T {Isolated NMOS followers buffer INP and INN, so the postamp sees about 30 fF that moves by under 2.5 fF with the state of the comparator.
Followers of the same density shift VTH and VTHREF by the same amount. Two weak-inversion PMOS pairs compare signal and threshold on shared
loads, a second resistive stage and an OTA with a common-source stage give CMP, and 50 nA steered into the first-stage loads sets about 2 mV
of hysteresis. Each follower isolbox has its nwell on the source as well, so the pwell-nwell junction carries no signal.} -500 -700 0 0 0.3 0.3 {}
T {bias mirrors and power-down} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MB0 l=4u w=120u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=IB_DEG}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=VSS}
T {10 uA diode, weak inversion} -60 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 -350 0 0 {name=RB0 w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -380 0 1 {name=l5 lab=IB_DEG}
C {lab_pin.sym} 300 -320 0 1 {name=l6 lab=VSS}
T {2k, 20 mV like every sink} 240 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 580 -350 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 620 -320 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 -350 0 1 {name=l10 lab=VSS}
T {off: NMOS mirrors to VSS} 540 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MBP l=4u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l11 lab=PBIAS}
C {lab_pin.sym} 880 -350 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 920 -320 0 1 {name=l13 lab=PB_SW}
C {lab_pin.sym} 920 -350 0 1 {name=l14 lab=VSS}
T {2.5 uA for the PMOS diode} 840 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=l15 lab=PB_SW}
C {lab_pin.sym} 1180 -350 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 1220 -320 0 1 {name=l17 lab=PB_DEG}
C {lab_pin.sym} 1220 -350 0 1 {name=l18 lab=VSS}
T {off: no MBP leakage through MS2} 1140 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 -350 0 0 {name=RBP w=4e-6 l=124e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -380 0 1 {name=l19 lab=PB_DEG}
C {lab_pin.sym} 1500 -320 0 1 {name=l20 lab=VSS}
T {8k, 20 mV} 1440 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -350 0 0 {name=MPB l=4u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 -350 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 1820 -320 0 1 {name=l23 lab=PBIAS}
C {lab_pin.sym} 1820 -350 0 1 {name=l24 lab=VDD}
T {2.5 uA PMOS unit} 1740 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -380 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2080 -350 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2120 -320 0 1 {name=l27 lab=PBIAS}
C {lab_pin.sym} 2120 -350 0 1 {name=l28 lab=VDD}
T {off: PMOS mirrors to VDD} 2040 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MH0 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -50 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 20 -20 0 1 {name=l31 lab=HYST_TAIL}
C {lab_pin.sym} 20 -50 0 1 {name=l32 lab=VDD}
T {50 nA, 2 mV hysteresis} -60 25 0 0 0.18 0.18 {}
T {signal followers} -100 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MFP l=2.5u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=INP_D}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=INP_F}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=INP_F}
T {0.5 mV sigma Vt, 19 uA} -60 575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=INP_D}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=VDD}
T {off: the sinks leak at 85 C} 240 575 0 0 0.18 0.18 {}
C {sg13g2_pr/isolbox.sym} 600 500 0 0 {name=DIP model=isolbox l=16.1u w=10.6u spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=l41 lab=INP_F}
C {lab_pin.sym} 600 500 0 1 {name=l42 lab=INP_F}
C {lab_pin.sym} 600 560 0 1 {name=l43 lab=VSS}
T {well tied to its own source} 540 575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MKP l=4u w=228u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l44 lab=INP_F}
C {lab_pin.sym} 880 500 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 920 530 0 1 {name=l46 lab=SINK_P}
C {lab_pin.sym} 920 500 0 1 {name=l47 lab=VSS}
T {19 uA, low headroom} 840 575 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RKP w=4e-6 l=16.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l48 lab=SINK_P}
C {lab_pin.sym} 1200 530 0 1 {name=l49 lab=VSS}
T {1.05k, 20 mV} 1140 575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MFN l=2.5u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l50 lab=INN_D}
C {lab_pin.sym} 1480 500 0 0 {name=l51 lab=INN}
C {lab_pin.sym} 1520 530 0 1 {name=l52 lab=INN_F}
C {lab_pin.sym} 1520 500 0 1 {name=l53 lab=INN_F}
T {same as MFP} 1440 575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l55 lab=ENB}
C {lab_pin.sym} 1820 530 0 1 {name=l56 lab=INN_D}
C {lab_pin.sym} 1820 500 0 1 {name=l57 lab=VDD}
T {same as MSP} 1740 575 0 0 0.18 0.18 {}
C {sg13g2_pr/isolbox.sym} 2100 500 0 0 {name=DIN model=isolbox l=16.1u w=10.6u spiceprefix=X}
C {lab_pin.sym} 2100 440 0 1 {name=l58 lab=INN_F}
C {lab_pin.sym} 2100 500 0 1 {name=l59 lab=INN_F}
C {lab_pin.sym} 2100 560 0 1 {name=l60 lab=VSS}
T {well tied to its own source} 2040 575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MKN l=4u w=228u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=INN_F}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=SINK_N}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VSS}
T {same as MKP} -60 875 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RKN w=4e-6 l=16.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 1 {name=l65 lab=SINK_N}
C {lab_pin.sym} 300 830 0 1 {name=l66 lab=VSS}
T {same as RKP} 240 875 0 0 0.18 0.18 {}
T {threshold followers} -100 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MFTH l=10u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l67 lab=VTH_D}
C {lab_pin.sym} -20 1350 0 0 {name=l68 lab=VTH}
C {lab_pin.sym} 20 1380 0 1 {name=l69 lab=VTH_F}
C {lab_pin.sym} 20 1350 0 1 {name=l70 lab=VTH_F}
T {MFP density at a quarter current} -60 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 0 0 {name=MSTH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 280 1350 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 320 1380 0 1 {name=l73 lab=VTH_D}
C {lab_pin.sym} 320 1350 0 1 {name=l74 lab=VDD}
T {same as MSP} 240 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/isolbox.sym} 600 1350 0 0 {name=DITH model=isolbox l=45u w=9.2u spiceprefix=X}
C {lab_pin.sym} 600 1290 0 1 {name=l75 lab=VTH_F}
C {lab_pin.sym} 600 1350 0 1 {name=l76 lab=VTH_F}
C {lab_pin.sym} 600 1410 0 1 {name=l77 lab=VSS}
T {well tied to its own source} 540 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=MKTH l=4u w=57u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l78 lab=VTH_F}
C {lab_pin.sym} 880 1350 0 0 {name=l79 lab=IB}
C {lab_pin.sym} 920 1380 0 1 {name=l80 lab=SINK_TH}
C {lab_pin.sym} 920 1350 0 1 {name=l81 lab=VSS}
T {4.75 uA, quarter of MKP} 840 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 1350 0 0 {name=RKTH w=4e-6 l=65.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1320 0 1 {name=l82 lab=SINK_TH}
C {lab_pin.sym} 1200 1380 0 1 {name=l83 lab=VSS}
T {4.2k, 20 mV} 1140 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MFREF l=10u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 1 {name=l84 lab=VTHREF_D}
C {lab_pin.sym} 1480 1350 0 0 {name=l85 lab=VTHREF}
C {lab_pin.sym} 1520 1380 0 1 {name=l86 lab=VTHREF_F}
C {lab_pin.sym} 1520 1350 0 1 {name=l87 lab=VTHREF_F}
T {same as MFTH} 1440 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1350 0 0 {name=MSREF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1780 1350 0 0 {name=l89 lab=ENB}
C {lab_pin.sym} 1820 1380 0 1 {name=l90 lab=VTHREF_D}
C {lab_pin.sym} 1820 1350 0 1 {name=l91 lab=VDD}
T {same as MSP} 1740 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/isolbox.sym} 2100 1350 0 0 {name=DIREF model=isolbox l=45u w=9.2u spiceprefix=X}
C {lab_pin.sym} 2100 1290 0 1 {name=l92 lab=VTHREF_F}
C {lab_pin.sym} 2100 1350 0 1 {name=l93 lab=VTHREF_F}
C {lab_pin.sym} 2100 1410 0 1 {name=l94 lab=VSS}
T {well tied to its own source} 2040 1425 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MKREF l=4u w=57u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l95 lab=VTHREF_F}
C {lab_pin.sym} -20 1650 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 20 1680 0 1 {name=l97 lab=SINK_REF}
C {lab_pin.sym} 20 1650 0 1 {name=l98 lab=VSS}
T {same as MKTH} -60 1725 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 1650 0 0 {name=RKREF w=4e-6 l=65.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1620 0 1 {name=l99 lab=SINK_REF}
C {lab_pin.sym} 300 1680 0 1 {name=l100 lab=VSS}
T {same as RKTH} 240 1725 0 0 0.18 0.18 {}
T {stage 1: signal against threshold on shared loads} -100 2030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l101 lab=TAIL_SIG}
C {lab_pin.sym} -20 2200 0 0 {name=l102 lab=INN_F}
C {lab_pin.sym} 20 2230 0 1 {name=l103 lab=OUT1P}
C {lab_pin.sym} 20 2200 0 1 {name=l104 lab=VDD}
T {kept small: its load moves INP} -60 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l105 lab=TAIL_SIG}
C {lab_pin.sym} 280 2200 0 0 {name=l106 lab=INP_F}
C {lab_pin.sym} 320 2230 0 1 {name=l107 lab=OUT1N}
C {lab_pin.sym} 320 2200 0 1 {name=l108 lab=VDD}
T {same as M1} 240 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l109 lab=TAIL_THR}
C {lab_pin.sym} 580 2200 0 0 {name=l110 lab=VTH_F}
C {lab_pin.sym} 620 2230 0 1 {name=l111 lab=OUT1P}
C {lab_pin.sym} 620 2200 0 1 {name=l112 lab=VDD}
T {equal to M1 so the curves cancel} 540 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l113 lab=TAIL_THR}
C {lab_pin.sym} 880 2200 0 0 {name=l114 lab=VTHREF_F}
C {lab_pin.sym} 920 2230 0 1 {name=l115 lab=OUT1N}
C {lab_pin.sym} 920 2200 0 1 {name=l116 lab=VDD}
T {equal to M1 so the curves cancel} 840 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MT1 l=4u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l118 lab=PBIAS}
C {lab_pin.sym} 1220 2230 0 1 {name=l119 lab=TAIL_SIG}
C {lab_pin.sym} 1220 2200 0 1 {name=l120 lab=VDD}
T {6 uA} 1140 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MT2 l=4u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1480 2200 0 0 {name=l122 lab=PBIAS}
C {lab_pin.sym} 1520 2230 0 1 {name=l123 lab=TAIL_THR}
C {lab_pin.sym} 1520 2200 0 1 {name=l124 lab=VDD}
T {6 uA, matches MT1} 1440 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 2200 0 0 {name=R1 w=1e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2170 0 1 {name=l125 lab=OUT1P}
C {lab_pin.sym} 1800 2230 0 1 {name=l126 lab=VSS}
T {50k, 0.3 V keeps M1-M4 saturated} 1740 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 2200 0 0 {name=R2 w=1e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2170 0 1 {name=l127 lab=OUT1N}
C {lab_pin.sym} 2100 2230 0 1 {name=l128 lab=VSS}
T {50k, wide for matching} 2040 2275 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 1 {name=l129 lab=OUT1P}
C {lab_pin.sym} 0 2530 0 1 {name=l130 lab=VSS}
T {wire load} -60 2575 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 300 2500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2470 0 1 {name=l131 lab=OUT1N}
C {lab_pin.sym} 300 2530 0 1 {name=l132 lab=VSS}
T {wire load} 240 2575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 1 {name=l133 lab=HYST_TAIL}
C {lab_pin.sym} 580 2500 0 0 {name=l134 lab=CMP_B}
C {lab_pin.sym} 620 2530 0 1 {name=l135 lab=OUT1P}
C {lab_pin.sym} 620 2500 0 1 {name=l136 lab=VDD}
T {hit: current into OUT1P} 540 2575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=l137 lab=HYST_TAIL}
C {lab_pin.sym} 880 2500 0 0 {name=l138 lab=CMP_BUF}
C {lab_pin.sym} 920 2530 0 1 {name=l139 lab=OUT1N}
C {lab_pin.sym} 920 2500 0 1 {name=l140 lab=VDD}
T {no hit: into OUT1N} 840 2575 0 0 0.18 0.18 {}
T {stage 2} -100 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3050 0 0 {name=M5 l=1.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3020 0 1 {name=l141 lab=TAIL2}
C {lab_pin.sym} -20 3050 0 0 {name=l142 lab=OUT1P}
C {lab_pin.sym} 20 3080 0 1 {name=l143 lab=OUT2N}
C {lab_pin.sym} 20 3050 0 1 {name=l144 lab=VDD}
T {small for speed} -60 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3050 0 0 {name=M6 l=1.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3020 0 1 {name=l145 lab=TAIL2}
C {lab_pin.sym} 280 3050 0 0 {name=l146 lab=OUT1N}
C {lab_pin.sym} 320 3080 0 1 {name=l147 lab=OUT2P}
C {lab_pin.sym} 320 3050 0 1 {name=l148 lab=VDD}
T {same as M5} 240 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3050 0 0 {name=MT3 l=4u w=48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3020 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 580 3050 0 0 {name=l150 lab=PBIAS}
C {lab_pin.sym} 620 3080 0 1 {name=l151 lab=TAIL2}
C {lab_pin.sym} 620 3050 0 1 {name=l152 lab=VDD}
T {8 uA} 540 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 3050 0 0 {name=R3 w=0.5e-6 l=145e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3020 0 1 {name=l153 lab=OUT2P}
C {lab_pin.sym} 900 3080 0 1 {name=l154 lab=VSS}
T {75k, 0.3 V} 840 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 3050 0 0 {name=R4 w=0.5e-6 l=145e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3020 0 1 {name=l155 lab=OUT2N}
C {lab_pin.sym} 1200 3080 0 1 {name=l156 lab=VSS}
T {75k, 0.3 V} 1140 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3050 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 3020 0 1 {name=l157 lab=OUT2P}
C {lab_pin.sym} 1500 3080 0 1 {name=l158 lab=VSS}
T {wire load} 1440 3125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3050 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 3020 0 1 {name=l159 lab=OUT2N}
C {lab_pin.sym} 1800 3080 0 1 {name=l160 lab=VSS}
T {wire load} 1740 3125 0 0 0.18 0.18 {}
T {output stage: OTA and common source} -100 3430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l161 lab=TAIL3}
C {lab_pin.sym} -20 3600 0 0 {name=l162 lab=OUT2N}
C {lab_pin.sym} 20 3630 0 1 {name=l163 lab=MIRROR}
C {lab_pin.sym} 20 3600 0 1 {name=l164 lab=VDD}
T {small for speed} -60 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l165 lab=TAIL3}
C {lab_pin.sym} 280 3600 0 0 {name=l166 lab=OUT2P}
C {lab_pin.sym} 320 3630 0 1 {name=l167 lab=OTA_OUT}
C {lab_pin.sym} 320 3600 0 1 {name=l168 lab=VDD}
T {same as M7} 240 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l169 lab=MIRROR}
C {lab_pin.sym} 580 3600 0 0 {name=l170 lab=MIRROR}
C {lab_pin.sym} 620 3630 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 620 3600 0 1 {name=l172 lab=VSS}
T {mirror} 540 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=l173 lab=OTA_OUT}
C {lab_pin.sym} 880 3600 0 0 {name=l174 lab=MIRROR}
C {lab_pin.sym} 920 3630 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 920 3600 0 1 {name=l176 lab=VSS}
T {mirror} 840 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MT4 l=4u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 3600 0 0 {name=l178 lab=PBIAS}
C {lab_pin.sym} 1220 3630 0 1 {name=l179 lab=TAIL3}
C {lab_pin.sym} 1220 3600 0 1 {name=l180 lab=VDD}
T {4 uA} 1140 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 1 {name=l181 lab=OTA_OUT}
C {lab_pin.sym} 1500 3630 0 1 {name=l182 lab=VSS}
T {wire load} 1440 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 1 {name=l183 lab=CMP}
C {lab_pin.sym} 1780 3600 0 0 {name=l184 lab=OTA_OUT}
C {lab_pin.sym} 1820 3630 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1820 3600 0 1 {name=l186 lab=VSS}
T {copy of M10, trips at balance} 1740 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MT5 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2080 3600 0 0 {name=l188 lab=PBIAS}
C {lab_pin.sym} 2120 3630 0 1 {name=l189 lab=CMP}
C {lab_pin.sym} 2120 3600 0 1 {name=l190 lab=VDD}
T {2 uA, M10 current at balance} 2040 3675 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l191 lab=CMP}
C {lab_pin.sym} -20 3900 0 0 {name=l192 lab=ENB}
C {lab_pin.sym} 20 3930 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 20 3900 0 1 {name=l194 lab=VSS}
T {off: CMP low} -60 3975 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 300 3900 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 3870 0 1 {name=l195 lab=CMP}
C {lab_pin.sym} 300 3930 0 1 {name=l196 lab=VSS}
T {wire load} 240 3975 0 0 0.18 0.18 {}
T {buffers and HIT_EN gate} -100 4280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4450 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4420 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} -20 4450 0 0 {name=l198 lab=CMP}
C {lab_pin.sym} 20 4480 0 1 {name=l199 lab=CMP_B}
C {lab_pin.sym} 20 4450 0 1 {name=l200 lab=VDD}
T {minimum inverter} -60 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4450 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4420 0 1 {name=l201 lab=CMP_B}
C {lab_pin.sym} 280 4450 0 0 {name=l202 lab=CMP}
C {lab_pin.sym} 320 4480 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 320 4450 0 1 {name=l204 lab=VSS}
T {minimum inverter} 240 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4450 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4420 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 580 4450 0 0 {name=l206 lab=CMP_B}
C {lab_pin.sym} 620 4480 0 1 {name=l207 lab=CMP_BUF}
C {lab_pin.sym} 620 4450 0 1 {name=l208 lab=VDD}
T {minimum inverter} 540 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4450 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4420 0 1 {name=l209 lab=CMP_BUF}
C {lab_pin.sym} 880 4450 0 0 {name=l210 lab=CMP_B}
C {lab_pin.sym} 920 4480 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 920 4450 0 1 {name=l212 lab=VSS}
T {minimum inverter} 840 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4450 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4420 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1180 4450 0 0 {name=l214 lab=CMP_BUF}
C {lab_pin.sym} 1220 4480 0 1 {name=l215 lab=HIT_B}
C {lab_pin.sym} 1220 4450 0 1 {name=l216 lab=VDD}
T {NAND pull-up} 1140 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4450 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4420 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1480 4450 0 0 {name=l218 lab=HIT_EN}
C {lab_pin.sym} 1520 4480 0 1 {name=l219 lab=HIT_B}
C {lab_pin.sym} 1520 4450 0 1 {name=l220 lab=VDD}
T {NAND pull-up} 1440 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4450 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4420 0 1 {name=l221 lab=HIT_B}
C {lab_pin.sym} 1780 4450 0 0 {name=l222 lab=CMP_BUF}
C {lab_pin.sym} 1820 4480 0 1 {name=l223 lab=NAND_MID}
C {lab_pin.sym} 1820 4450 0 1 {name=l224 lab=VSS}
T {stacked, twice as wide} 1740 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4450 0 0 {name=MN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4420 0 1 {name=l225 lab=NAND_MID}
C {lab_pin.sym} 2080 4450 0 0 {name=l226 lab=HIT_EN}
C {lab_pin.sym} 2120 4480 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2120 4450 0 1 {name=l228 lab=VSS}
T {stacked, twice as wide} 2040 4525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4750 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4720 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} -20 4750 0 0 {name=l230 lab=HIT_B}
C {lab_pin.sym} 20 4780 0 1 {name=l231 lab=HIT}
C {lab_pin.sym} 20 4750 0 1 {name=l232 lab=VDD}
T {drives 20 fF in 0.1 ns} -60 4825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4750 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4720 0 1 {name=l233 lab=HIT}
C {lab_pin.sym} 280 4750 0 0 {name=l234 lab=HIT_B}
C {lab_pin.sym} 320 4780 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 320 4750 0 1 {name=l236 lab=VSS}
T {drives 20 fF in 0.1 ns} 240 4825 0 0 0.18 0.18 {}
