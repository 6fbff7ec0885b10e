v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gm-C shaper: gm2 integrator on Cf, gm4 and gm3 close the RLC loop, Rtc cancels the 200 ns tail} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VG}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=VGSENSE}
C {opin.sym} -400 -540 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -510 0 0 {name=p4 lab=REF}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=RUN}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=RUNB}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=IB}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=EN}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=ENB}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=VSS}
T {bias} -40 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -630 20 -650 {lab=IB}
C {lab_pin.sym} 20 -650 0 1 {name=l1 lab=IB}
N 20 -570 20 -550 {lab=VSS}
C {lab_pin.sym} 20 -550 0 1 {name=l2 lab=VSS}
N 20 -600 100 -600 {lab=VSS}
C {lab_pin.sym} 100 -600 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l4 lab=IB}
T {IB diode, 5 fingers of 2 uA} 170 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -450 20 -470 {lab=IB}
C {lab_pin.sym} 20 -470 0 1 {name=l5 lab=IB}
N 20 -390 20 -370 {lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l6 lab=VSS}
N 20 -420 100 -420 {lab=VSS}
C {lab_pin.sym} 100 -420 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -420 0 0 {name=l8 lab=ENB}
T {EN low: NMOS bias gates to VSS} 170 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -270 20 -290 {lab=PB}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=PB}
N 20 -210 20 -190 {lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l10 lab=VSS}
N 20 -240 100 -240 {lab=VSS}
C {lab_pin.sym} 100 -240 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 -240 0 0 {name=l12 lab=IB}
T {2 uA into the PMOS bias diode} 170 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=PPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -90 20 -110 {lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=VDD}
N 20 -30 20 -10 {lab=PB}
C {lab_pin.sym} 20 -10 0 1 {name=l14 lab=PB}
N 20 -60 100 -60 {lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l16 lab=PB}
T {PMOS bias diode, 1 uA per um} 170 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=PPBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 90 20 70 {lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
N 20 150 20 170 {lab=PB}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=PB}
N 20 120 100 120 {lab=VDD}
C {lab_pin.sym} 100 120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l20 lab=EN}
T {EN low: PMOS bias gates to VDD} 170 110 0 0 0.2 0.2 {}
T {references} -40 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=PE l=2u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 420 20 400 {lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l21 lab=VDD}
N 20 480 20 500 {lab=REF}
C {lab_pin.sym} 20 500 0 1 {name=l22 lab=REF}
N 20 450 100 450 {lab=VDD}
C {lab_pin.sym} 100 450 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l24 lab=PB}
T {3.3 uA: 2.3 uA into the REF diode, 1 uA to PR2} 170 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=NE l=14u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 600 20 580 {lab=REF}
C {lab_pin.sym} 20 580 0 1 {name=l25 lab=REF}
N 20 660 20 680 {lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l26 lab=VSS}
N 20 630 100 630 {lab=VSS}
C {lab_pin.sym} 100 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -20 630 0 0 {name=l28 lab=REF}
T {L 14 um: 0.63 V, near zero TC at 2 uA} 170 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 810 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 0 780 0 760 {lab=REF}
C {lab_pin.sym} 0 760 0 1 {name=l29 lab=REF}
N 0 840 0 860 {lab=VSS}
C {lab_pin.sym} 0 860 0 1 {name=l30 lab=VSS}
T {1 pF, REF noise pole near 1 MHz} 170 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 990 0 0 {name=RG w=0.5e-6 l=507e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 0 960 0 940 {lab=REF}
C {lab_pin.sym} 0 940 0 1 {name=l31 lab=REF}
N 0 1020 0 1040 {lab=REFG}
C {lab_pin.sym} 0 1040 0 1 {name=l32 lab=REFG}
T {1.5 Mohm, keeps gm4 and postamp kickback off REFG} 170 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1170 0 0 {name=CREFG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 0 1140 0 1120 {lab=REFG}
C {lab_pin.sym} 0 1120 0 1 {name=l33 lab=REFG}
N 0 1200 0 1220 {lab=VSS}
C {lab_pin.sym} 0 1220 0 1 {name=l34 lab=VSS}
T {0.6 pF, REFG pole at 180 kHz} 170 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=SGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1320 20 1300 {lab=REF}
C {lab_pin.sym} 20 1300 0 1 {name=l35 lab=REF}
N 20 1380 20 1400 {lab=REFG}
C {lab_pin.sym} 20 1400 0 1 {name=l36 lab=REFG}
N 20 1350 100 1350 {lab=VSS}
C {lab_pin.sym} 100 1350 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -20 1350 0 0 {name=l38 lab=RUNB}
T {RUN low bypasses RG} 170 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=SGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1500 20 1480 {lab=REF}
C {lab_pin.sym} 20 1480 0 1 {name=l39 lab=REF}
N 20 1560 20 1580 {lab=REFG}
C {lab_pin.sym} 20 1580 0 1 {name=l40 lab=REFG}
N 20 1530 100 1530 {lab=VDD}
C {lab_pin.sym} 100 1530 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 1530 0 0 {name=l42 lab=RUN}
T {RUN low bypasses RG} 170 1520 0 0 0.2 0.2 {}
T {Rtc return follower} 660 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=PR2 l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -270 720 -290 {lab=REF}
C {lab_pin.sym} 720 -290 0 1 {name=l51 lab=REF}
N 720 -210 720 -190 {lab=GR2}
C {lab_pin.sym} 720 -190 0 1 {name=l52 lab=GR2}
N 720 -240 800 -240 {lab=REF}
C {lab_pin.sym} 800 -240 0 1 {name=l53 lab=REF}
C {lab_pin.sym} 680 -240 0 0 {name=l54 lab=GR2}
T {replica of PF2 at its density, hung from REF so RTN copies REF} 870 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=NR2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -90 720 -110 {lab=GR2}
C {lab_pin.sym} 720 -110 0 1 {name=l55 lab=GR2}
N 720 -30 720 -10 {lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=l56 lab=VSS}
N 720 -60 800 -60 {lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 680 -60 0 0 {name=l58 lab=IB}
T {1 uA replica sink} 870 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=PF2 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 90 720 70 {lab=RTN}
C {lab_pin.sym} 720 70 0 1 {name=l59 lab=RTN}
N 720 150 720 170 {lab=VSS}
C {lab_pin.sym} 720 170 0 1 {name=l60 lab=VSS}
N 720 120 800 120 {lab=RTN}
C {lab_pin.sym} 800 120 0 1 {name=l61 lab=RTN}
C {lab_pin.sym} 680 120 0 0 {name=l62 lab=GR2}
T {RTN follower, 12 uA, 0.15 uA/um like PR2} 870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=PS2 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 270 720 250 {lab=VDD}
C {lab_pin.sym} 720 250 0 1 {name=l63 lab=VDD}
N 720 330 720 350 {lab=RTN}
C {lab_pin.sym} 720 350 0 1 {name=l64 lab=RTN}
N 720 300 800 300 {lab=VDD}
C {lab_pin.sym} 800 300 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l66 lab=PB}
T {10 uA follower source} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=GR2SW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 450 720 430 {lab=GR2}
C {lab_pin.sym} 720 430 0 1 {name=l67 lab=GR2}
N 720 510 720 530 {lab=VSS}
C {lab_pin.sym} 720 530 0 1 {name=l68 lab=VSS}
N 720 480 800 480 {lab=VSS}
C {lab_pin.sym} 800 480 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 680 480 0 0 {name=l70 lab=ENB}
T {EN low: follower gate to VSS} 870 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=SRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 630 720 610 {lab=REF}
C {lab_pin.sym} 720 610 0 1 {name=l71 lab=REF}
N 720 690 720 710 {lab=RTN}
C {lab_pin.sym} 720 710 0 1 {name=l72 lab=RTN}
N 720 660 800 660 {lab=VSS}
C {lab_pin.sym} 800 660 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 680 660 0 0 {name=l74 lab=RUNB}
T {RUN low precharges REF from RTN} 870 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=SRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 810 720 790 {lab=REF}
C {lab_pin.sym} 720 790 0 1 {name=l75 lab=REF}
N 720 870 720 890 {lab=RTN}
C {lab_pin.sym} 720 890 0 1 {name=l76 lab=RTN}
N 720 840 800 840 {lab=VDD}
C {lab_pin.sym} 800 840 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 680 840 0 0 {name=l78 lab=RUN}
T {RUN low precharges REF from RTN} 870 830 0 0 0.2 0.2 {}
T {cascode bias} 660 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1150 0 0 {name=PC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1120 720 1100 {lab=VDD}
C {lab_pin.sym} 720 1100 0 1 {name=l79 lab=VDD}
N 720 1180 720 1200 {lab=VC}
C {lab_pin.sym} 720 1200 0 1 {name=l80 lab=VC}
N 720 1150 800 1150 {lab=VDD}
C {lab_pin.sym} 800 1150 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 680 1150 0 0 {name=l82 lab=PB}
T {2 uA} 870 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1330 0 0 {name=RVC w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1300 700 1280 {lab=VC}
C {lab_pin.sym} 700 1280 0 1 {name=l83 lab=VC}
N 700 1360 700 1380 {lab=F}
C {lab_pin.sym} 700 1380 0 1 {name=l84 lab=F}
T {VC 0.2 V above the REF copy} 870 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1510 0 0 {name=NC l=14u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1480 720 1460 {lab=F}
C {lab_pin.sym} 720 1460 0 1 {name=l85 lab=F}
N 720 1540 720 1560 {lab=VSS}
C {lab_pin.sym} 720 1560 0 1 {name=l86 lab=VSS}
N 720 1510 800 1510 {lab=VSS}
C {lab_pin.sym} 800 1510 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 680 1510 0 0 {name=l88 lab=F}
T {copy of the REF diode} 870 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1690 0 0 {name=VCSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1660 720 1640 {lab=VC}
C {lab_pin.sym} 720 1640 0 1 {name=l89 lab=VC}
N 720 1720 720 1740 {lab=VSS}
C {lab_pin.sym} 720 1740 0 1 {name=l90 lab=VSS}
N 720 1690 800 1690 {lab=VSS}
C {lab_pin.sym} 800 1690 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 680 1690 0 0 {name=l92 lab=ENB}
T {EN low: cascode gates to VSS} 870 1680 0 0 0.2 0.2 {}
T {gm2, integrator on Cf} 1360 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=M2A l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -630 1420 -650 {lab=Y2A}
C {lab_pin.sym} 1420 -650 0 1 {name=l93 lab=Y2A}
N 1420 -570 1420 -550 {lab=T2}
C {lab_pin.sym} 1420 -550 0 1 {name=l94 lab=T2}
N 1420 -600 1500 -600 {lab=VSS}
C {lab_pin.sym} 1500 -600 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 -600 0 0 {name=l96 lab=REFG}
T {gm/Id 22, 450 uS at 20 uA} 1570 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=M2B l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -450 1420 -470 {lab=Y2B}
C {lab_pin.sym} 1420 -470 0 1 {name=l97 lab=Y2B}
N 1420 -390 1420 -370 {lab=T2}
C {lab_pin.sym} 1420 -370 0 1 {name=l98 lab=T2}
N 1420 -420 1500 -420 {lab=VSS}
C {lab_pin.sym} 1500 -420 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1380 -420 0 0 {name=l100 lab=VGSENSE}
T {short L keeps T2 low at fast_hot} 1570 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=K2A l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -270 1420 -290 {lab=X2}
C {lab_pin.sym} 1420 -290 0 1 {name=l101 lab=X2}
N 1420 -210 1420 -190 {lab=Y2A}
C {lab_pin.sym} 1420 -190 0 1 {name=l102 lab=Y2A}
N 1420 -240 1500 -240 {lab=VSS}
C {lab_pin.sym} 1500 -240 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1380 -240 0 0 {name=l104 lab=VC}
T {cascode, gain near 90} 1570 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=K2B l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -90 1420 -110 {lab=OUT}
C {lab_pin.sym} 1420 -110 0 1 {name=l105 lab=OUT}
N 1420 -30 1420 -10 {lab=Y2B}
C {lab_pin.sym} 1420 -10 0 1 {name=l106 lab=Y2B}
N 1420 -60 1500 -60 {lab=VSS}
C {lab_pin.sym} 1500 -60 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1380 -60 0 0 {name=l108 lab=VC}
T {cascode, gain near 90} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M2T l=2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 90 1420 70 {lab=T2}
C {lab_pin.sym} 1420 70 0 1 {name=l109 lab=T2}
N 1420 150 1420 170 {lab=VSS}
C {lab_pin.sym} 1420 170 0 1 {name=l110 lab=VSS}
N 1420 120 1500 120 {lab=VSS}
C {lab_pin.sym} 1500 120 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1380 120 0 0 {name=l112 lab=IB}
T {40 uA tail} 1570 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=P2A l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 270 1420 250 {lab=VDD}
C {lab_pin.sym} 1420 250 0 1 {name=l113 lab=VDD}
N 1420 330 1420 350 {lab=X2}
C {lab_pin.sym} 1420 350 0 1 {name=l114 lab=X2}
N 1420 300 1500 300 {lab=VDD}
C {lab_pin.sym} 1500 300 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l116 lab=X2}
T {mirror, diode near the OUT level} 1570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=P2B l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 450 1420 430 {lab=VDD}
C {lab_pin.sym} 1420 430 0 1 {name=l117 lab=VDD}
N 1420 510 1420 530 {lab=OUT}
C {lab_pin.sym} 1420 530 0 1 {name=l118 lab=OUT}
N 1420 480 1500 480 {lab=VDD}
C {lab_pin.sym} 1500 480 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1380 480 0 0 {name=l120 lab=X2}
T {mirror, diode near the OUT level} 1570 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=CF model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
N 1400 630 1400 610 {lab=VG}
C {lab_pin.sym} 1400 610 0 1 {name=l121 lab=VG}
N 1400 690 1400 710 {lab=OUT}
C {lab_pin.sym} 1400 710 0 1 {name=l122 lab=OUT}
T {Cf 27 fF, top plate on VG; half of gm3 with it} 1570 650 0 0 0.2 0.2 {}
T {gm4, integrator on C1} 2060 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M4A l=2u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -630 2120 -650 {lab=Y4A}
C {lab_pin.sym} 2120 -650 0 1 {name=l123 lab=Y4A}
N 2120 -570 2120 -550 {lab=T4}
C {lab_pin.sym} 2120 -550 0 1 {name=l124 lab=T4}
N 2120 -600 2200 -600 {lab=VSS}
C {lab_pin.sym} 2200 -600 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2080 -600 0 0 {name=l126 lab=REF}
T {same density as gm3, so d holds over corners} 2270 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -420 0 0 {name=M4B l=2u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -450 2120 -470 {lab=Y4B}
C {lab_pin.sym} 2120 -470 0 1 {name=l127 lab=Y4B}
N 2120 -390 2120 -370 {lab=T4}
C {lab_pin.sym} 2120 -370 0 1 {name=l128 lab=T4}
N 2120 -420 2200 -420 {lab=VSS}
C {lab_pin.sym} 2200 -420 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2080 -420 0 0 {name=l130 lab=OUT}
T {OUT up pulls current out of TC} 2270 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -240 0 0 {name=K4A l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -270 2120 -290 {lab=X4}
C {lab_pin.sym} 2120 -290 0 1 {name=l131 lab=X4}
N 2120 -210 2120 -190 {lab=Y4A}
C {lab_pin.sym} 2120 -190 0 1 {name=l132 lab=Y4A}
N 2120 -240 2200 -240 {lab=VSS}
C {lab_pin.sym} 2200 -240 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2080 -240 0 0 {name=l134 lab=VC}
T {cascode, output far above Rtc} 2270 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -60 0 0 {name=K4B l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -90 2120 -110 {lab=TC}
C {lab_pin.sym} 2120 -110 0 1 {name=l135 lab=TC}
N 2120 -30 2120 -10 {lab=Y4B}
C {lab_pin.sym} 2120 -10 0 1 {name=l136 lab=Y4B}
N 2120 -60 2200 -60 {lab=VSS}
C {lab_pin.sym} 2200 -60 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2080 -60 0 0 {name=l138 lab=VC}
T {cascode, output far above Rtc} 2270 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=M4T l=2u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 90 2120 70 {lab=T4}
C {lab_pin.sym} 2120 70 0 1 {name=l139 lab=T4}
N 2120 150 2120 170 {lab=VSS}
C {lab_pin.sym} 2120 170 0 1 {name=l140 lab=VSS}
N 2120 120 2200 120 {lab=VSS}
C {lab_pin.sym} 2200 120 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2080 120 0 0 {name=l142 lab=IB}
T {7.7 uA tail} 2270 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=P4A l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 270 2120 250 {lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l143 lab=VDD}
N 2120 330 2120 350 {lab=X4}
C {lab_pin.sym} 2120 350 0 1 {name=l144 lab=X4}
N 2120 300 2200 300 {lab=VDD}
C {lab_pin.sym} 2200 300 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2080 300 0 0 {name=l146 lab=X4}
T {W/L 4 keeps K4A in saturation} 2270 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=P4B l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 450 2120 430 {lab=VDD}
C {lab_pin.sym} 2120 430 0 1 {name=l147 lab=VDD}
N 2120 510 2120 530 {lab=TC}
C {lab_pin.sym} 2120 530 0 1 {name=l148 lab=TC}
N 2120 480 2200 480 {lab=VDD}
C {lab_pin.sym} 2200 480 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2080 480 0 0 {name=l150 lab=X4}
T {W/L 4 keeps K4A in saturation} 2270 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=C1 model=cap_cmim w=31.4e-6 l=31.4e-6 m=1 spiceprefix=X}
N 2100 630 2100 610 {lab=TC}
C {lab_pin.sym} 2100 610 0 1 {name=l151 lab=TC}
N 2100 690 2100 710 {lab=VSS}
C {lab_pin.sym} 2100 710 0 1 {name=l152 lab=VSS}
T {1.48 pF: best tail at code 3 at tt} 2270 650 0 0 0.2 0.2 {}
T {gm3, feedback into VG} 2060 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 950 0 0 {name=M3A l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 920 2120 900 {lab=X3}
C {lab_pin.sym} 2120 900 0 1 {name=l153 lab=X3}
N 2120 980 2120 1000 {lab=T3}
C {lab_pin.sym} 2120 1000 0 1 {name=l154 lab=T3}
N 2120 950 2200 950 {lab=VSS}
C {lab_pin.sym} 2200 950 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2080 950 0 0 {name=l156 lab=OUT}
T {3.3 uS at 0.27 uA} 2270 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1130 0 0 {name=M3B l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1100 2120 1080 {lab=VG}
C {lab_pin.sym} 2120 1080 0 1 {name=l157 lab=VG}
N 2120 1160 2120 1180 {lab=T3}
C {lab_pin.sym} 2120 1180 0 1 {name=l158 lab=T3}
N 2120 1130 2200 1130 {lab=VSS}
C {lab_pin.sym} 2200 1130 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2080 1130 0 0 {name=l160 lab=TC}
T {4.7 uS, Vov near 0.2 V for +-100 mV} 2270 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1310 0 0 {name=M3T l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1280 2120 1260 {lab=T3}
C {lab_pin.sym} 2120 1260 0 1 {name=l161 lab=T3}
N 2120 1340 2120 1360 {lab=VSS}
C {lab_pin.sym} 2120 1360 0 1 {name=l162 lab=VSS}
N 2120 1310 2200 1310 {lab=VSS}
C {lab_pin.sym} 2200 1310 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2080 1310 0 0 {name=l164 lab=IB}
T {0.55 uA; wide and long so the 1:20 ratio to MB holds over corners} 2270 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1490 0 0 {name=P3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 1460 2120 1440 {lab=S3A}
C {lab_pin.sym} 2120 1440 0 1 {name=l165 lab=S3A}
N 2120 1520 2120 1540 {lab=X3}
C {lab_pin.sym} 2120 1540 0 1 {name=l166 lab=X3}
N 2120 1490 2200 1490 {lab=VDD}
C {lab_pin.sym} 2200 1490 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2080 1490 0 0 {name=l168 lab=X3}
T {W/L 4 for headroom at ss and -20 C} 2270 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1670 0 0 {name=P3B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 1640 2120 1620 {lab=S3B}
C {lab_pin.sym} 2120 1620 0 1 {name=l169 lab=S3B}
N 2120 1700 2120 1720 {lab=VG}
C {lab_pin.sym} 2120 1720 0 1 {name=l170 lab=VG}
N 2120 1670 2200 1670 {lab=VDD}
C {lab_pin.sym} 2200 1670 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2080 1670 0 0 {name=l172 lab=X3}
T {W/L 4 for headroom at ss and -20 C} 2270 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1850 0 0 {name=R3A w=0.5e-6 l=180e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 1820 2100 1800 {lab=VDD}
C {lab_pin.sym} 2100 1800 0 1 {name=l173 lab=VDD}
N 2100 1880 2100 1900 {lab=S3A}
C {lab_pin.sym} 2100 1900 0 1 {name=l174 lab=S3A}
T {490 kohm: mirror noise near 4kT/R} 2270 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2030 0 0 {name=R3B w=0.5e-6 l=180e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 2000 2100 1980 {lab=VDD}
C {lab_pin.sym} 2100 1980 0 1 {name=l175 lab=VDD}
N 2100 2060 2100 2080 {lab=S3B}
C {lab_pin.sym} 2100 2080 0 1 {name=l176 lab=S3B}
T {0.13 V drop, 0.18 V at slow_cold} 2270 2020 0 0 0.2 0.2 {}
T {Rtc and trim} 2760 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2800 -600 0 0 {name=R0 w=0.5e-6 l=12.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2800 -630 2800 -650 {lab=TC}
C {lab_pin.sym} 2800 -650 0 1 {name=l177 lab=TC}
N 2800 -570 2800 -550 {lab=N1}
C {lab_pin.sym} 2800 -550 0 1 {name=l178 lab=N1}
T {34 kohm fixed} 2970 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -420 0 0 {name=R1 w=0.5e-6 l=9.45e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2800 -450 2800 -470 {lab=N1}
C {lab_pin.sym} 2800 -470 0 1 {name=l179 lab=N1}
N 2800 -390 2800 -370 {lab=N2}
C {lab_pin.sym} 2800 -370 0 1 {name=l180 lab=N2}
T {26 kohm, TRIM0} 2970 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -240 0 0 {name=R2 w=0.5e-6 l=18.9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2800 -270 2800 -290 {lab=N2}
C {lab_pin.sym} 2800 -290 0 1 {name=l181 lab=N2}
N 2800 -210 2800 -190 {lab=N3}
C {lab_pin.sym} 2800 -190 0 1 {name=l182 lab=N3}
T {51 kohm, TRIM1} 2970 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -60 0 0 {name=R3 w=0.5e-6 l=37.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2800 -90 2800 -110 {lab=N3}
C {lab_pin.sym} 2800 -110 0 1 {name=l183 lab=N3}
N 2800 -30 2800 -10 {lab=RTN}
C {lab_pin.sym} 2800 -10 0 1 {name=l184 lab=RTN}
T {103 kohm, TRIM2} 2970 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=S0N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 90 2820 70 {lab=N1}
C {lab_pin.sym} 2820 70 0 1 {name=l185 lab=N1}
N 2820 150 2820 170 {lab=N2}
C {lab_pin.sym} 2820 170 0 1 {name=l186 lab=N2}
N 2820 120 2900 120 {lab=VSS}
C {lab_pin.sym} 2900 120 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2780 120 0 0 {name=l188 lab=TB0}
T {wide: 0.5 kohm at tt, 2 kohm at slow_cold} 2970 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=S0P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 270 2820 250 {lab=N1}
C {lab_pin.sym} 2820 250 0 1 {name=l189 lab=N1}
N 2820 330 2820 350 {lab=N2}
C {lab_pin.sym} 2820 350 0 1 {name=l190 lab=N2}
N 2820 300 2900 300 {lab=VDD}
C {lab_pin.sym} 2900 300 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l192 lab=TRIM0}
T {shorts R1 while TRIM0 is low} 2970 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=S1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 450 2820 430 {lab=N2}
C {lab_pin.sym} 2820 430 0 1 {name=l193 lab=N2}
N 2820 510 2820 530 {lab=N3}
C {lab_pin.sym} 2820 530 0 1 {name=l194 lab=N3}
N 2820 480 2900 480 {lab=VSS}
C {lab_pin.sym} 2900 480 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2780 480 0 0 {name=l196 lab=TB1}
T {shorts R2 while TRIM1 is low} 2970 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 660 0 0 {name=S1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 630 2820 610 {lab=N2}
C {lab_pin.sym} 2820 610 0 1 {name=l197 lab=N2}
N 2820 690 2820 710 {lab=N3}
C {lab_pin.sym} 2820 710 0 1 {name=l198 lab=N3}
N 2820 660 2900 660 {lab=VDD}
C {lab_pin.sym} 2900 660 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2780 660 0 0 {name=l200 lab=TRIM1}
T {shorts R2 while TRIM1 is low} 2970 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 840 0 0 {name=S2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 810 2820 790 {lab=N3}
C {lab_pin.sym} 2820 790 0 1 {name=l201 lab=N3}
N 2820 870 2820 890 {lab=RTN}
C {lab_pin.sym} 2820 890 0 1 {name=l202 lab=RTN}
N 2820 840 2900 840 {lab=VSS}
C {lab_pin.sym} 2900 840 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2780 840 0 0 {name=l204 lab=TB2}
T {shorts R3 while TRIM2 is low} 2970 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1020 0 0 {name=S2P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 990 2820 970 {lab=N3}
C {lab_pin.sym} 2820 970 0 1 {name=l205 lab=N3}
N 2820 1050 2820 1070 {lab=RTN}
C {lab_pin.sym} 2820 1070 0 1 {name=l206 lab=RTN}
N 2820 1020 2900 1020 {lab=VDD}
C {lab_pin.sym} 2900 1020 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2780 1020 0 0 {name=l208 lab=TRIM2}
T {shorts R3 while TRIM2 is low} 2970 1010 0 0 0.2 0.2 {}
T {TRIM inverters} 3460 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=I0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 -630 3520 -650 {lab=VDD}
C {lab_pin.sym} 3520 -650 0 1 {name=l209 lab=VDD}
N 3520 -570 3520 -550 {lab=TB0}
C {lab_pin.sym} 3520 -550 0 1 {name=l210 lab=TB0}
N 3520 -600 3600 -600 {lab=VDD}
C {lab_pin.sym} 3600 -600 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l212 lab=TRIM0}
T {static CMOS} 3670 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -420 0 0 {name=I0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 -450 3520 -470 {lab=TB0}
C {lab_pin.sym} 3520 -470 0 1 {name=l213 lab=TB0}
N 3520 -390 3520 -370 {lab=VSS}
C {lab_pin.sym} 3520 -370 0 1 {name=l214 lab=VSS}
N 3520 -420 3600 -420 {lab=VSS}
C {lab_pin.sym} 3600 -420 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3480 -420 0 0 {name=l216 lab=TRIM0}
T {static CMOS} 3670 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -240 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 -270 3520 -290 {lab=VDD}
C {lab_pin.sym} 3520 -290 0 1 {name=l217 lab=VDD}
N 3520 -210 3520 -190 {lab=TB1}
C {lab_pin.sym} 3520 -190 0 1 {name=l218 lab=TB1}
N 3520 -240 3600 -240 {lab=VDD}
C {lab_pin.sym} 3600 -240 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 3480 -240 0 0 {name=l220 lab=TRIM1}
T {static CMOS} 3670 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -60 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 -90 3520 -110 {lab=TB1}
C {lab_pin.sym} 3520 -110 0 1 {name=l221 lab=TB1}
N 3520 -30 3520 -10 {lab=VSS}
C {lab_pin.sym} 3520 -10 0 1 {name=l222 lab=VSS}
N 3520 -60 3600 -60 {lab=VSS}
C {lab_pin.sym} 3600 -60 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3480 -60 0 0 {name=l224 lab=TRIM1}
T {static CMOS} 3670 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=I2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 90 3520 70 {lab=VDD}
C {lab_pin.sym} 3520 70 0 1 {name=l225 lab=VDD}
N 3520 150 3520 170 {lab=TB2}
C {lab_pin.sym} 3520 170 0 1 {name=l226 lab=TB2}
N 3520 120 3600 120 {lab=VDD}
C {lab_pin.sym} 3600 120 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 3480 120 0 0 {name=l228 lab=TRIM2}
T {static CMOS} 3670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 270 3520 250 {lab=TB2}
C {lab_pin.sym} 3520 250 0 1 {name=l229 lab=TB2}
N 3520 330 3520 350 {lab=VSS}
C {lab_pin.sym} 3520 350 0 1 {name=l230 lab=VSS}
N 3520 300 3600 300 {lab=VSS}
C {lab_pin.sym} 3600 300 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3480 300 0 0 {name=l232 lab=TRIM2}
T {static CMOS} 3670 290 0 0 0.2 0.2 {}
T {RUN switches and wire loads} 3460 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=SFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 570 3520 550 {lab=OUT}
C {lab_pin.sym} 3520 550 0 1 {name=l233 lab=OUT}
N 3520 630 3520 650 {lab=VG}
C {lab_pin.sym} 3520 650 0 1 {name=l234 lab=VG}
N 3520 600 3600 600 {lab=VSS}
C {lab_pin.sym} 3600 600 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 3480 600 0 0 {name=l236 lab=RUNB}
T {shorts Cf, takes the preamp bias while RUN is low} 3670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 780 0 0 {name=SFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 750 3520 730 {lab=OUT}
C {lab_pin.sym} 3520 730 0 1 {name=l237 lab=OUT}
N 3520 810 3520 830 {lab=VG}
C {lab_pin.sym} 3520 830 0 1 {name=l238 lab=VG}
N 3520 780 3600 780 {lab=VDD}
C {lab_pin.sym} 3600 780 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 3480 780 0 0 {name=l240 lab=RUN}
T {shorts Cf while RUN is low} 3670 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 960 0 0 {name=SCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 930 3520 910 {lab=TC}
C {lab_pin.sym} 3520 910 0 1 {name=l241 lab=TC}
N 3520 990 3520 1010 {lab=RTN}
C {lab_pin.sym} 3520 1010 0 1 {name=l242 lab=RTN}
N 3520 960 3600 960 {lab=VSS}
C {lab_pin.sym} 3600 960 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 3480 960 0 0 {name=l244 lab=RUNB}
T {holds C1 at RTN while RUN is low} 3670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1140 0 0 {name=SCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 1110 3520 1090 {lab=TC}
C {lab_pin.sym} 3520 1090 0 1 {name=l245 lab=TC}
N 3520 1170 3520 1190 {lab=RTN}
C {lab_pin.sym} 3520 1190 0 1 {name=l246 lab=RTN}
N 3520 1140 3600 1140 {lab=VDD}
C {lab_pin.sym} 3600 1140 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 3480 1140 0 0 {name=l248 lab=RUN}
T {holds C1 at RTN while RUN is low} 3670 1130 0 0 0.2 0.2 {}
