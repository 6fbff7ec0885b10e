v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias, VREF and VTHREF} -300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=IREF}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VREF}
C {iopin.sym} -360 -420 0 0 {name=p3 lab=VTHREF}
C {iopin.sym} -360 -390 0 0 {name=p4 lab=IB_PRE}
C {iopin.sym} -360 -360 0 0 {name=p5 lab=IB_SH}
C {iopin.sym} -360 -330 0 0 {name=p6 lab=IB_POST}
C {iopin.sym} -360 -300 0 0 {name=p7 lab=IB_DISC}
C {ipin.sym} -360 -270 0 0 {name=p8 lab=EN}
C {ipin.sym} -360 -240 0 0 {name=p9 lab=ENB}
C {ipin.sym} -360 -210 0 0 {name=p10 lab=RUNB}
C {iopin.sym} -360 -180 0 0 {name=p11 lab=VDD}
C {iopin.sym} -360 -150 0 0 {name=p12 lab=VSS}

T {reference mirror} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IREF diode, long L for matching} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
T {power-down: shunts IREF, all mirrors off} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=PGATE}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
T {copy of MN0, feeds the PMOS diode} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP0 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=PGATE}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=PGATE}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=VDD}
T {PMOS diode, 10 uA} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -340 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 220 -310 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 220 -340 0 0 {name=l20 lab=VDD}
T {power-down: PMOS mirrors off} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 -100 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l21 lab=PGATE}
C {lab_pin.sym} 100 -70 0 0 {name=l22 lab=VDD}
T {bias line to the blocks} 120 -110 0 0 0.2 0.2 {}

T {10 uA to each block} 400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l24 lab=PGATE}
C {lab_pin.sym} 420 -170 0 0 {name=l25 lab=IB_PRE}
C {lab_pin.sym} 420 -200 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l28 lab=PGATE}
C {lab_pin.sym} 580 -170 0 0 {name=l29 lab=IB_SH}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 700 -200 0 0 {name=l32 lab=PGATE}
C {lab_pin.sym} 740 -170 0 0 {name=l33 lab=IB_POST}
C {lab_pin.sym} 740 -200 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 860 -200 0 0 {name=l36 lab=PGATE}
C {lab_pin.sym} 900 -170 0 0 {name=l37 lab=IB_DISC}
C {lab_pin.sym} 900 -200 0 0 {name=l38 lab=VDD}
T {equal to MP0, long L for output resistance} 400 -280 0 0 0.2 0.2 {}

T {VREF: replica follower} 400 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l43 lab=FGATE}
C {lab_pin.sym} 380 160 0 0 {name=l44 lab=FGATE}
C {lab_pin.sym} 420 190 0 0 {name=l45 lab=VSET}
C {lab_pin.sym} 420 160 0 0 {name=l46 lab=VSS}
T {replica of MN4 at a third of its current} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R1 w=0.5e-6 l=63.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 250 0 0 {name=l47 lab=VSET}
C {lab_pin.sym} 400 310 0 0 {name=l48 lab=VSS}
T {35 k: VREF 0.39 V at tt, as low as the IN sink allows at slow_cold} 420 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=MN4 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 10 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 40 0 0 {name=l50 lab=FGATE}
C {lab_pin.sym} 660 70 0 0 {name=l51 lab=VBUF}
C {lab_pin.sym} 660 40 0 0 {name=l52 lab=VSS}
T {follower, 30 uA to charge IN and the filter} 680 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 180 0 0 {name=MN5 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 0 {name=l53 lab=VBUF}
C {lab_pin.sym} 620 180 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 660 210 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 660 180 0 0 {name=l56 lab=VSS}
T {30 uA sink, three times MN0} 680 170 0 0 0.2 0.2 {}

T {VREF filter} 900 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 900 40 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 10 0 0 {name=l57 lab=VBUF}
C {lab_pin.sym} 900 70 0 0 {name=l58 lab=VREF}
T {3 M and 12 pF: 0.25 nV/rtHz at 5 MHz} 920 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 0 {name=l59 lab=VBUF}
C {lab_pin.sym} 1080 40 0 0 {name=l60 lab=RUNB}
C {lab_pin.sym} 1120 70 0 0 {name=l61 lab=VREF}
C {lab_pin.sym} 1120 40 0 0 {name=l62 lab=VSS}
T {bypass while RUN is low} 1140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l63 lab=VREF}
C {lab_pin.sym} 900 230 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l65 lab=VREF}
C {lab_pin.sym} 1000 230 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=C4 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l67 lab=VREF}
C {lab_pin.sym} 1100 230 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C5 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l69 lab=VREF}
C {lab_pin.sym} 1200 230 0 0 {name=l70 lab=VSS}
T {four 3 pF plates} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l71 lab=VREF}
C {lab_pin.sym} 1080 360 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 1120 390 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1120 360 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l75 lab=VBUF}
C {lab_pin.sym} 880 360 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 920 390 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l78 lab=VSS}
T {power-down: VREF held at VSS} 940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C6 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 1300 230 0 0 {name=l80 lab=VSS}
T {VREF line to the preamp} 1320 190 0 0 0.2 0.2 {}

T {VTHREF} 400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MP6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l82 lab=PGATE}
C {lab_pin.sym} 420 510 0 0 {name=l83 lab=VTHREF}
C {lab_pin.sym} 420 480 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/rppd.sym} 560 560 0 0 {name=R3 w=0.5e-6 l=111e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 530 0 0 {name=l85 lab=VTHREF}
C {lab_pin.sym} 560 590 0 0 {name=l86 lab=VSS}
T {60 k at 10 uA, 0.6 V} 580 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 560 0 0 {name=C7 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 530 0 0 {name=l87 lab=VTHREF}
C {lab_pin.sym} 700 590 0 0 {name=l88 lab=VSS}
T {1 pF: resistor noise out of the threshold} 720 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=q1 sig_type=std_logic lab=FGATE}
C {lab_pin.sym} 380 40 0 0 {name=q2 sig_type=std_logic lab=PW}
C {lab_pin.sym} 420 10 0 1 {name=q3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 40 0 1 {name=q4 sig_type=std_logic lab=VDD}
T {VREF current, rising with temperature} -300 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MNW l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 1 {name=q5 sig_type=std_logic lab=PW}
C {lab_pin.sym} -220 900 0 0 {name=q6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 930 0 1 {name=q7 sig_type=std_logic lab=NWS}
C {lab_pin.sym} -180 900 0 1 {name=q8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 760 0 0 {name=MPW l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 790 0 1 {name=q11 sig_type=std_logic lab=PW}
C {lab_pin.sym} 20 760 0 0 {name=q12 sig_type=std_logic lab=PW}
C {lab_pin.sym} 60 730 0 1 {name=q13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 760 0 1 {name=q14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 760 0 0 {name=MPWSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 790 0 1 {name=q15 sig_type=std_logic lab=PW}
C {lab_pin.sym} 240 760 0 0 {name=q16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 730 0 1 {name=q17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 760 0 1 {name=q18 sig_type=std_logic lab=VDD}
T {Widlar: eight times MN0 on 10 kohm, 10 uA at tt} -300 820 0 0 0.2 0.2 {}
T {rppd in both RW and R1: VREF follows T, not the resistor corner} -300 1120 0 0 0.2 0.2 {}
T {PMOS diode, mirrored by MP5} 80 820 0 0 0.2 0.2 {}
T {power-down: PW to VDD} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 1030 0 0 {name=RW w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 1000 0 0 {name=q13 sig_type=std_logic lab=NWS}
C {lab_pin.sym} -180 1060 0 0 {name=q14 sig_type=std_logic lab=NWQ}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1170 0 0 {name=MNWSW l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1140 0 1 {name=q15 sig_type=std_logic lab=NWQ}
C {lab_pin.sym} -220 1170 0 0 {name=q16 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 1200 0 1 {name=q17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1170 0 1 {name=q18 sig_type=std_logic lab=VSS}
T {power-down: opens the Widlar} -140 1250 0 0 0.2 0.2 {}
