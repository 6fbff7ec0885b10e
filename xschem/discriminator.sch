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
T {bias mirrors and power-down} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {10 uA diode, unit 8u/4u} -60 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {off: mirror gates to VSS} 240 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=BLEED}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {5 uA, half unit} 540 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=BLEED}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=BLEED}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
T {bleed diode, 4u fingers like MB1} 540 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=BLEED}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=VDD}
T {off: bleed gate to VDD} 840 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=BLEED}
C {lab_pin.sym} 1220 -270 0 1 {name=l23 lab=VCAS}
C {lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
T {0.7 uA into the VCAS diode} 1140 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MDC l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l25 lab=VCAS}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=VCAS}
C {lab_pin.sym} 1520 -270 0 1 {name=l27 lab=TAIL_SIG}
C {lab_pin.sym} 1520 -300 0 1 {name=l28 lab=VSS}
T {VCAS 0.6 V above the tail} 1440 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MT1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=TAIL_SIG}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
T {20 uA, vdsat 0.18 V} 840 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=TAIL_THR}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VSS}
T {20 uA, same as MT1} 1140 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MT3 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l37 lab=TAIL2}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VSS}
T {20 uA} 1440 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MT4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l41 lab=TAIL3}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=VSS}
T {10 uA} 1740 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MT5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l45 lab=CMP}
C {lab_pin.sym} 2080 0 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 2120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l48 lab=VSS}
T {5 uA, M11 trips at OTA balance} 2040 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MH0 l=19u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=HYST_TAIL}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=VSS}
T {0.1 uA, 2.5 mV hysteresis} 2340 45 0 0 0.18 0.18 {}
T {stage 1: degenerated signal pair behind cascodes} -100 280 0 0 0.3 0.3 {}
T {The cascodes hold the pair's drains still whatever the threshold does, and the degeneration keeps both devices on up to 25,000 electrons, so the load on the postamp does not change with the threshold or the pulse height.} -100 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M1 l=2.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l53 lab=XN}
C {lab_pin.sym} -20 750 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 20 780 0 1 {name=l55 lab=S1}
C {lab_pin.sym} 20 750 0 1 {name=l56 lab=VSS}
T {53 um2: 0.54 mV sigma Vt} -60 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M2 l=2.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l57 lab=XP}
C {lab_pin.sym} 280 750 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 320 780 0 1 {name=l59 lab=S2}
C {lab_pin.sym} 320 750 0 1 {name=l60 lab=VSS}
T {53 um2: 0.54 mV sigma Vt} 240 795 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=RS1 w=2e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1020 0 1 {name=l61 lab=S1}
C {lab_pin.sym} 0 1080 0 1 {name=l62 lab=TAIL_SIG}
T {6.2k: linear to 25k e} -60 1095 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 1050 0 0 {name=RS2 w=2e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1020 0 1 {name=l63 lab=S2}
C {lab_pin.sym} 300 1080 0 1 {name=l64 lab=TAIL_SIG}
T {6.2k: linear to 25k e} 240 1095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MC1 l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l65 lab=OUT1N}
C {lab_pin.sym} -20 450 0 0 {name=l66 lab=VCAS}
C {lab_pin.sym} 20 480 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 20 450 0 1 {name=l68 lab=VSS}
T {wide: low vdsat at 17 uA} -60 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MC2 l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l69 lab=OUT1P}
C {lab_pin.sym} 280 450 0 0 {name=l70 lab=VCAS}
C {lab_pin.sym} 320 480 0 1 {name=l71 lab=XP}
C {lab_pin.sym} 320 450 0 1 {name=l72 lab=VSS}
T {wide: low vdsat at 17 uA} 240 495 0 0 0.18 0.18 {}
T {threshold pair: same W/L and degeneration} 600 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M3 l=4.4u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l73 lab=XTP}
C {lab_pin.sym} 580 750 0 0 {name=l74 lab=VTH}
C {lab_pin.sym} 620 780 0 1 {name=l75 lab=S3}
C {lab_pin.sym} 620 750 0 1 {name=l76 lab=VSS}
T {4x area of M1, same gm} 540 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M4 l=4.4u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l77 lab=XTN}
C {lab_pin.sym} 880 750 0 0 {name=l78 lab=VTHREF}
C {lab_pin.sym} 920 780 0 1 {name=l79 lab=S4}
C {lab_pin.sym} 920 750 0 1 {name=l80 lab=VSS}
T {4x area of M1, same gm} 840 795 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 1050 0 0 {name=RS3 w=2e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1020 0 1 {name=l81 lab=S3}
C {lab_pin.sym} 600 1080 0 1 {name=l82 lab=TAIL_THR}
T {same as RS1} 540 1095 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 900 1050 0 0 {name=RS4 w=2e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1020 0 1 {name=l83 lab=S4}
C {lab_pin.sym} 900 1080 0 1 {name=l84 lab=TAIL_THR}
T {same as RS1} 840 1095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MC3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l85 lab=OUT1P}
C {lab_pin.sym} 580 450 0 0 {name=l86 lab=VCAS}
C {lab_pin.sym} 620 480 0 1 {name=l87 lab=XTP}
C {lab_pin.sym} 620 450 0 1 {name=l88 lab=VSS}
T {hides the M3 drain} 540 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MC4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l89 lab=OUT1N}
C {lab_pin.sym} 880 450 0 0 {name=l90 lab=VCAS}
C {lab_pin.sym} 920 480 0 1 {name=l91 lab=XTN}
C {lab_pin.sym} 920 450 0 1 {name=l92 lab=VSS}
T {hides the M4 drain} 840 495 0 0 0.18 0.18 {}
T {stage 1 loads and clamp} 1200 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 420 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1200 480 0 1 {name=l94 lab=OUT1P}
T {46k, gain 3.2} 1140 495 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 450 0 0 {name=R2 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 420 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1500 480 0 1 {name=l96 lab=OUT1N}
T {46k, gain 3.2} 1440 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MB1 l=4u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 750 0 0 {name=l98 lab=BLEED}
C {lab_pin.sym} 1220 780 0 1 {name=l99 lab=OUT1P}
C {lab_pin.sym} 1220 750 0 1 {name=l100 lab=VDD}
T {14.5 uA, 0.23 V across R1} 1140 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MB2 l=4u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1480 750 0 0 {name=l102 lab=BLEED}
C {lab_pin.sym} 1520 780 0 1 {name=l103 lab=OUT1N}
C {lab_pin.sym} 1520 750 0 1 {name=l104 lab=VDD}
T {14.5 uA, 0.23 V across R2} 1440 795 0 0 0.18 0.18 {}
T {The clamps stop the low side 0.3 V under the high side, so the cascodes stay out of triode with the threshold far from the signal.} 1780 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MCL1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l105 lab=OUT1N}
C {lab_pin.sym} 1780 750 0 0 {name=l106 lab=OUT1N}
C {lab_pin.sym} 1820 780 0 1 {name=l107 lab=OUT1P}
C {lab_pin.sym} 1820 750 0 1 {name=l108 lab=VSS}
T {off near the trip point} 1740 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MCL2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l109 lab=OUT1P}
C {lab_pin.sym} 2080 750 0 0 {name=l110 lab=OUT1P}
C {lab_pin.sym} 2120 780 0 1 {name=l111 lab=OUT1N}
C {lab_pin.sym} 2120 750 0 1 {name=l112 lab=VSS}
T {off near the trip point} 2040 795 0 0 0.18 0.18 {}
T {wire load} 2360 380 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 450 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 420 0 1 {name=l113 lab=OUT1P}
C {lab_pin.sym} 2400 480 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 450 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 420 0 1 {name=l115 lab=OUT1N}
C {lab_pin.sym} 2600 480 0 1 {name=l116 lab=VSS}
T {hysteresis} -100 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l117 lab=OUT1N}
C {lab_pin.sym} -20 1450 0 0 {name=l118 lab=CMP_BUF}
C {lab_pin.sym} 20 1480 0 1 {name=l119 lab=HYST_TAIL}
C {lab_pin.sym} 20 1450 0 1 {name=l120 lab=VSS}
T {steers 0.1 uA} -60 1495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l121 lab=OUT1P}
C {lab_pin.sym} 280 1450 0 0 {name=l122 lab=CMP_B}
C {lab_pin.sym} 320 1480 0 1 {name=l123 lab=HYST_TAIL}
C {lab_pin.sym} 320 1450 0 1 {name=l124 lab=VSS}
T {steers 0.1 uA} 240 1495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l125 lab=OUT1P}
C {lab_pin.sym} 580 1450 0 0 {name=l126 lab=CMP_BUF}
C {lab_pin.sym} 620 1480 0 1 {name=l127 lab=OUT1P}
C {lab_pin.sym} 620 1450 0 1 {name=l128 lab=VSS}
T {dummy: cancels MH1 gate kick} 540 1495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1450 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l129 lab=OUT1N}
C {lab_pin.sym} 880 1450 0 0 {name=l130 lab=CMP_B}
C {lab_pin.sym} 920 1480 0 1 {name=l131 lab=OUT1N}
C {lab_pin.sym} 920 1450 0 1 {name=l132 lab=VSS}
T {dummy: cancels MH2 gate kick} 840 1495 0 0 0.18 0.18 {}
T {stage 2} -100 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1850 0 0 {name=R3 w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1820 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 0 1880 0 1 {name=l134 lab=OUT2P}
T {35k: OUT2 near 0.83 V} -60 1895 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 1850 0 0 {name=R4 w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1820 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 300 1880 0 1 {name=l136 lab=OUT2N}
T {35k: OUT2 near 0.83 V} 240 1895 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1850 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 1 {name=l137 lab=OUT2N}
C {lab_pin.sym} 580 1850 0 0 {name=l138 lab=OUT1P}
C {lab_pin.sym} 620 1880 0 1 {name=l139 lab=TAIL2}
C {lab_pin.sym} 620 1850 0 1 {name=l140 lab=VSS}
T {offset divided by stage-1 gain} 540 1895 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l141 lab=OUT2P}
C {lab_pin.sym} 880 1850 0 0 {name=l142 lab=OUT1N}
C {lab_pin.sym} 920 1880 0 1 {name=l143 lab=TAIL2}
C {lab_pin.sym} 920 1850 0 1 {name=l144 lab=VSS}
T {offset divided by stage-1 gain} 840 1895 0 0 0.18 0.18 {}
T {wire load} 1160 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1850 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1820 0 1 {name=l145 lab=OUT2P}
C {lab_pin.sym} 1200 1880 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1850 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1820 0 1 {name=l147 lab=OUT2N}
C {lab_pin.sym} 1400 1880 0 1 {name=l148 lab=VSS}
T {output stage: OTA and common source} -100 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l150 lab=MIRROR}
C {lab_pin.sym} 20 2280 0 1 {name=l151 lab=MIRROR}
C {lab_pin.sym} 20 2250 0 1 {name=l152 lab=VDD}
T {4u: keeps M8 out of triode} -60 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 280 2250 0 0 {name=l154 lab=MIRROR}
C {lab_pin.sym} 320 2280 0 1 {name=l155 lab=OTA_OUT}
C {lab_pin.sym} 320 2250 0 1 {name=l156 lab=VDD}
T {same as M9} 240 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2550 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l157 lab=MIRROR}
C {lab_pin.sym} -20 2550 0 0 {name=l158 lab=OUT2N}
C {lab_pin.sym} 20 2580 0 1 {name=l159 lab=TAIL3}
C {lab_pin.sym} 20 2550 0 1 {name=l160 lab=VSS}
T {wide for headroom at slow_cold} -60 2595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2550 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2520 0 1 {name=l161 lab=OTA_OUT}
C {lab_pin.sym} 280 2550 0 0 {name=l162 lab=OUT2P}
C {lab_pin.sym} 320 2580 0 1 {name=l163 lab=TAIL3}
C {lab_pin.sym} 320 2550 0 1 {name=l164 lab=VSS}
T {wide for headroom at slow_cold} 240 2595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 580 2250 0 0 {name=l166 lab=OTA_OUT}
C {lab_pin.sym} 620 2280 0 1 {name=l167 lab=CMP}
C {lab_pin.sym} 620 2250 0 1 {name=l168 lab=VDD}
T {copy of M10, full swing} 540 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 880 2250 0 0 {name=l170 lab=EN}
C {lab_pin.sym} 920 2280 0 1 {name=l171 lab=OTA_OUT}
C {lab_pin.sym} 920 2250 0 1 {name=l172 lab=VDD}
T {off: OTA_OUT high, no hit} 840 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2550 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2520 0 1 {name=l173 lab=CMP}
C {lab_pin.sym} 880 2550 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 920 2580 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 920 2550 0 1 {name=l176 lab=VSS}
T {off: CMP low} 840 2595 0 0 0.18 0.18 {}
T {wire load} 1160 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2250 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2220 0 1 {name=l177 lab=OTA_OUT}
C {lab_pin.sym} 1200 2280 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2250 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 2220 0 1 {name=l179 lab=CMP}
C {lab_pin.sym} 1400 2280 0 1 {name=l180 lab=VSS}
T {buffers and HIT_EN gate} -100 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2950 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} -20 2950 0 0 {name=l182 lab=CMP}
C {lab_pin.sym} 20 2980 0 1 {name=l183 lab=CMP_B}
C {lab_pin.sym} 20 2950 0 1 {name=l184 lab=VDD}
T {minimum inverter} -60 2995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3220 0 1 {name=l185 lab=CMP_B}
C {lab_pin.sym} -20 3250 0 0 {name=l186 lab=CMP}
C {lab_pin.sym} 20 3280 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 20 3250 0 1 {name=l188 lab=VSS}
T {minimum inverter} -60 3295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2950 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2920 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 280 2950 0 0 {name=l190 lab=CMP_B}
C {lab_pin.sym} 320 2980 0 1 {name=l191 lab=CMP_BUF}
C {lab_pin.sym} 320 2950 0 1 {name=l192 lab=VDD}
T {minimum inverter} 240 2995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3250 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3220 0 1 {name=l193 lab=CMP_BUF}
C {lab_pin.sym} 280 3250 0 0 {name=l194 lab=CMP_B}
C {lab_pin.sym} 320 3280 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 320 3250 0 1 {name=l196 lab=VSS}
T {minimum inverter} 240 3295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2950 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2920 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 580 2950 0 0 {name=l198 lab=CMP_BUF}
C {lab_pin.sym} 620 2980 0 1 {name=l199 lab=HIT_B}
C {lab_pin.sym} 620 2950 0 1 {name=l200 lab=VDD}
T {NAND pull-up} 540 2995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2950 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2920 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 880 2950 0 0 {name=l202 lab=HIT_EN}
C {lab_pin.sym} 920 2980 0 1 {name=l203 lab=HIT_B}
C {lab_pin.sym} 920 2950 0 1 {name=l204 lab=VDD}
T {NAND pull-up} 840 2995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3250 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3220 0 1 {name=l205 lab=HIT_B}
C {lab_pin.sym} 580 3250 0 0 {name=l206 lab=CMP_BUF}
C {lab_pin.sym} 620 3280 0 1 {name=l207 lab=NAND_MID}
C {lab_pin.sym} 620 3250 0 1 {name=l208 lab=VSS}
T {stacked, twice as wide} 540 3295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3550 0 0 {name=MN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3520 0 1 {name=l209 lab=NAND_MID}
C {lab_pin.sym} 580 3550 0 0 {name=l210 lab=HIT_EN}
C {lab_pin.sym} 620 3580 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 620 3550 0 1 {name=l212 lab=VSS}
T {stacked, twice as wide} 540 3595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2950 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2920 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1180 2950 0 0 {name=l214 lab=HIT_B}
C {lab_pin.sym} 1220 2980 0 1 {name=l215 lab=HIT}
C {lab_pin.sym} 1220 2950 0 1 {name=l216 lab=VDD}
T {drives 20 fF in 0.1 ns} 1140 2995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3250 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3220 0 1 {name=l217 lab=HIT}
C {lab_pin.sym} 1180 3250 0 0 {name=l218 lab=HIT_B}
C {lab_pin.sym} 1220 3280 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1220 3250 0 1 {name=l220 lab=VSS}
T {drives 20 fF in 0.1 ns} 1140 3295 0 0 0.18 0.18 {}
