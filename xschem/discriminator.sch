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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=BLEED}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=BLEED}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDD}
T {bleed diode, half of MB1} 540 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=BLEED}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=VDD}
T {off: bleed gate to VDD} 840 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MT1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=TAIL_SIG}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
T {20 uA, vdsat 0.18 V} 840 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=TAIL_THR}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
T {20 uA, vds 0.30 V at slow_cold} 1140 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MT3 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=TAIL2}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=VSS}
T {20 uA, lets R3/R4 stay at 48k} 1440 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MT4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=TAIL3}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=VSS}
T {10 uA} 1740 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MT5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l37 lab=CMP}
C {lab_pin.sym} 2080 0 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 2120 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l40 lab=VSS}
T {5 uA, M11 trips at OTA balance} 2040 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MH0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l41 lab=HYST_TAIL}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 2420 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=VSS}
T {0.27 uA, 2.5 mV hysteresis} 2340 45 0 0 0.18 0.18 {}
T {stage 1: signal against threshold on shared loads} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R1 w=0.5e-6 l=85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 0 480 0 1 {name=l46 lab=OUT1P}
T {43k, gain 5.6 with the bleeds} -60 495 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=R2 w=0.5e-6 l=85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 420 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 300 480 0 1 {name=l48 lab=OUT1N}
T {43k, gain 5.6 with the bleeds} 240 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MB1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 450 0 0 {name=l50 lab=BLEED}
C {lab_pin.sym} 620 480 0 1 {name=l51 lab=OUT1P}
C {lab_pin.sym} 620 450 0 1 {name=l52 lab=VDD}
T {10 uA bleed, 0.44 V across R1} 540 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=MB2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 880 450 0 0 {name=l54 lab=BLEED}
C {lab_pin.sym} 920 480 0 1 {name=l55 lab=OUT1N}
C {lab_pin.sym} 920 450 0 1 {name=l56 lab=VDD}
T {10 uA bleed, 0.44 V across R2} 840 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M1 l=1.6u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l57 lab=OUT1N}
C {lab_pin.sym} -20 750 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 20 780 0 1 {name=l59 lab=TAIL_SIG}
C {lab_pin.sym} 20 750 0 1 {name=l60 lab=VSS}
T {51 um2: 0.55 mV sigma Vt} -60 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M2 l=1.6u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l61 lab=OUT1P}
C {lab_pin.sym} 280 750 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 320 780 0 1 {name=l63 lab=TAIL_SIG}
C {lab_pin.sym} 320 750 0 1 {name=l64 lab=VSS}
T {51 um2: 0.55 mV sigma Vt} 240 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M3 l=1.6u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l65 lab=OUT1P}
C {lab_pin.sym} 580 750 0 0 {name=l66 lab=VTH}
C {lab_pin.sym} 620 780 0 1 {name=l67 lab=TAIL_THR}
C {lab_pin.sym} 620 750 0 1 {name=l68 lab=VSS}
T {same as M1 so the gm match} 540 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M4 l=1.6u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l69 lab=OUT1N}
C {lab_pin.sym} 880 750 0 0 {name=l70 lab=VTHREF}
C {lab_pin.sym} 920 780 0 1 {name=l71 lab=TAIL_THR}
C {lab_pin.sym} 920 750 0 1 {name=l72 lab=VSS}
T {same as M1 so the gm match} 840 795 0 0 0.18 0.18 {}
T {wire load} 1160 380 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l73 lab=OUT1P}
C {lab_pin.sym} 1200 480 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 450 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 420 0 1 {name=l75 lab=OUT1N}
C {lab_pin.sym} 1400 480 0 1 {name=l76 lab=VSS}
T {hysteresis} 1650 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=l77 lab=OUT1N}
C {lab_pin.sym} 1680 750 0 0 {name=l78 lab=CMP_BUF}
C {lab_pin.sym} 1720 780 0 1 {name=l79 lab=HYST_TAIL}
C {lab_pin.sym} 1720 750 0 1 {name=l80 lab=VSS}
T {steers 0.27 uA} 1640 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l81 lab=OUT1P}
C {lab_pin.sym} 1980 750 0 0 {name=l82 lab=CMP_B}
C {lab_pin.sym} 2020 780 0 1 {name=l83 lab=HYST_TAIL}
C {lab_pin.sym} 2020 750 0 1 {name=l84 lab=VSS}
T {steers 0.27 uA} 1940 795 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l85 lab=OUT1P}
C {lab_pin.sym} 1680 450 0 0 {name=l86 lab=CMP_BUF}
C {lab_pin.sym} 1720 480 0 1 {name=l87 lab=OUT1P}
C {lab_pin.sym} 1720 450 0 1 {name=l88 lab=VSS}
T {dummy: cancels MH1 gate kick} 1640 495 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l89 lab=OUT1N}
C {lab_pin.sym} 1980 450 0 0 {name=l90 lab=CMP_B}
C {lab_pin.sym} 2020 480 0 1 {name=l91 lab=OUT1N}
C {lab_pin.sym} 2020 450 0 1 {name=l92 lab=VSS}
T {dummy: cancels MH2 gate kick} 1940 495 0 0 0.18 0.18 {}
T {stage 2} -100 980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R3 w=0.5e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 0 1180 0 1 {name=l94 lab=OUT2P}
T {48k, gain 5.9} -60 1195 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 1150 0 0 {name=R4 w=0.5e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1120 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 300 1180 0 1 {name=l96 lab=OUT2N}
T {48k, gain 5.9} 240 1195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l97 lab=OUT2N}
C {lab_pin.sym} 580 1150 0 0 {name=l98 lab=OUT1P}
C {lab_pin.sym} 620 1180 0 1 {name=l99 lab=TAIL2}
C {lab_pin.sym} 620 1150 0 1 {name=l100 lab=VSS}
T {offset divided by stage-1 gain} 540 1195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1150 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l101 lab=OUT2P}
C {lab_pin.sym} 880 1150 0 0 {name=l102 lab=OUT1N}
C {lab_pin.sym} 920 1180 0 1 {name=l103 lab=TAIL2}
C {lab_pin.sym} 920 1150 0 1 {name=l104 lab=VSS}
T {offset divided by stage-1 gain} 840 1195 0 0 0.18 0.18 {}
T {wire load} 1160 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1150 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1120 0 1 {name=l105 lab=OUT2P}
C {lab_pin.sym} 1200 1180 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1120 0 1 {name=l107 lab=OUT2N}
C {lab_pin.sym} 1400 1180 0 1 {name=l108 lab=VSS}
T {output stage: OTA and common source} -100 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 1550 0 0 {name=l110 lab=MIRROR}
C {lab_pin.sym} 20 1580 0 1 {name=l111 lab=MIRROR}
C {lab_pin.sym} 20 1550 0 1 {name=l112 lab=VDD}
T {short mirror for speed} -60 1595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1550 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1520 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 280 1550 0 0 {name=l114 lab=MIRROR}
C {lab_pin.sym} 320 1580 0 1 {name=l115 lab=OTA_OUT}
C {lab_pin.sym} 320 1550 0 1 {name=l116 lab=VDD}
T {short mirror for speed} 240 1595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l117 lab=MIRROR}
C {lab_pin.sym} -20 1850 0 0 {name=l118 lab=OUT2N}
C {lab_pin.sym} 20 1880 0 1 {name=l119 lab=TAIL3}
C {lab_pin.sym} 20 1850 0 1 {name=l120 lab=VSS}
T {wide for headroom at slow_cold} -60 1895 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 1 {name=l121 lab=OTA_OUT}
C {lab_pin.sym} 280 1850 0 0 {name=l122 lab=OUT2P}
C {lab_pin.sym} 320 1880 0 1 {name=l123 lab=TAIL3}
C {lab_pin.sym} 320 1850 0 1 {name=l124 lab=VSS}
T {wide for headroom at slow_cold} 240 1895 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1550 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1520 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 580 1550 0 0 {name=l126 lab=OTA_OUT}
C {lab_pin.sym} 620 1580 0 1 {name=l127 lab=CMP}
C {lab_pin.sym} 620 1550 0 1 {name=l128 lab=VDD}
T {copy of M10, full swing} 540 1595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1550 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 880 1550 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 920 1580 0 1 {name=l131 lab=OTA_OUT}
C {lab_pin.sym} 920 1550 0 1 {name=l132 lab=VDD}
T {off: OTA_OUT high, no hit} 840 1595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l133 lab=CMP}
C {lab_pin.sym} 880 1850 0 0 {name=l134 lab=ENB}
C {lab_pin.sym} 920 1880 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1850 0 1 {name=l136 lab=VSS}
T {off: CMP low} 840 1895 0 0 0.18 0.18 {}
T {wire load} 1160 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1550 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 1 {name=l137 lab=OTA_OUT}
C {lab_pin.sym} 1200 1580 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1550 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1520 0 1 {name=l139 lab=CMP}
C {lab_pin.sym} 1400 1580 0 1 {name=l140 lab=VSS}
T {buffers and HIT_EN gate} -100 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l142 lab=CMP}
C {lab_pin.sym} 20 2280 0 1 {name=l143 lab=CMP_B}
C {lab_pin.sym} 20 2250 0 1 {name=l144 lab=VDD}
T {minimum inverter} -60 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2550 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l145 lab=CMP_B}
C {lab_pin.sym} -20 2550 0 0 {name=l146 lab=CMP}
C {lab_pin.sym} 20 2580 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 2550 0 1 {name=l148 lab=VSS}
T {minimum inverter} -60 2595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 280 2250 0 0 {name=l150 lab=CMP_B}
C {lab_pin.sym} 320 2280 0 1 {name=l151 lab=CMP_BUF}
C {lab_pin.sym} 320 2250 0 1 {name=l152 lab=VDD}
T {minimum inverter} 240 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2550 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2520 0 1 {name=l153 lab=CMP_BUF}
C {lab_pin.sym} 280 2550 0 0 {name=l154 lab=CMP_B}
C {lab_pin.sym} 320 2580 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 320 2550 0 1 {name=l156 lab=VSS}
T {minimum inverter} 240 2595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 580 2250 0 0 {name=l158 lab=CMP_BUF}
C {lab_pin.sym} 620 2280 0 1 {name=l159 lab=HIT_B}
C {lab_pin.sym} 620 2250 0 1 {name=l160 lab=VDD}
T {NAND pull-up} 540 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2250 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 880 2250 0 0 {name=l162 lab=HIT_EN}
C {lab_pin.sym} 920 2280 0 1 {name=l163 lab=HIT_B}
C {lab_pin.sym} 920 2250 0 1 {name=l164 lab=VDD}
T {NAND pull-up} 840 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2550 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l165 lab=HIT_B}
C {lab_pin.sym} 580 2550 0 0 {name=l166 lab=CMP_BUF}
C {lab_pin.sym} 620 2580 0 1 {name=l167 lab=NAND_MID}
C {lab_pin.sym} 620 2550 0 1 {name=l168 lab=VSS}
T {stacked, twice as wide} 540 2595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2850 0 0 {name=MN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2820 0 1 {name=l169 lab=NAND_MID}
C {lab_pin.sym} 580 2850 0 0 {name=l170 lab=HIT_EN}
C {lab_pin.sym} 620 2880 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 620 2850 0 1 {name=l172 lab=VSS}
T {stacked, twice as wide} 540 2895 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1180 2250 0 0 {name=l174 lab=HIT_B}
C {lab_pin.sym} 1220 2280 0 1 {name=l175 lab=HIT}
C {lab_pin.sym} 1220 2250 0 1 {name=l176 lab=VDD}
T {drives 20 fF in 0.1 ns} 1140 2295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2550 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2520 0 1 {name=l177 lab=HIT}
C {lab_pin.sym} 1180 2550 0 0 {name=l178 lab=HIT_B}
C {lab_pin.sym} 1220 2580 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 2550 0 1 {name=l180 lab=VSS}
T {drives 20 fF in 0.1 ns} 1140 2595 0 0 0.18 0.18 {}
