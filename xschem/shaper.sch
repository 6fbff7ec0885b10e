v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1300 70 -1300 0 {lab=VDD}
N -1300 100 -1275 100 {lab=VDD}
N -1275 100 -1275 0 {lab=VDD}
N -1340 100 -1360 100 {lab=EN}
N -1300 130 -1300 150 {lab=PB}
N -1300 630 -1300 700 {lab=VSS}
N -1300 600 -1275 600 {lab=VSS}
N -1275 600 -1275 700 {lab=VSS}
N -1340 600 -1360 600 {lab=ENB}
N -1300 570 -1300 550 {lab=IB}
N -1060 630 -1060 700 {lab=VSS}
N -1060 600 -1035 600 {lab=VSS}
N -1035 600 -1035 700 {lab=VSS}
N -1100 600 -1120 600 {lab=ENB}
N -1060 570 -1060 550 {lab=GR2}
N -820 630 -820 700 {lab=VSS}
N -820 600 -795 600 {lab=VSS}
N -795 600 -795 700 {lab=VSS}
N -860 600 -880 600 {lab=ENB}
N -820 570 -820 550 {lab=VC}
N 0 480 0 700 {lab=VSS}
N 0 450 -25 450 {lab=VSS}
N -25 450 -25 700 {lab=VSS}
N 0 420 0 390 {lab=IB}
N -200 390 0 390 {lab=IB}
N 0 390 60 390 {lab=IB}
N 60 390 60 450 {lab=IB}
N 40 450 260 450 {lab=IB}
N 300 480 300 700 {lab=VSS}
N 300 450 325 450 {lab=VSS}
N 325 450 325 700 {lab=VSS}
N 300 70 300 0 {lab=VDD}
N 300 100 325 100 {lab=VDD}
N 325 100 325 0 {lab=VDD}
N 260 100 260 160 {lab=PB}
N 260 160 300 160 {lab=PB}
N 300 130 300 200 {lab=PB}
N 300 200 300 420 {lab=PB}
N 700 170 700 0 {lab=VDD}
N 700 200 725 200 {lab=VDD}
N 725 200 725 0 {lab=VDD}
N 300 200 660 200 {lab=PB}
N 700 230 700 300 {lab=REF}
N 700 300 700 420 {lab=REF}
N 660 450 660 390 {lab=REF}
N 660 390 700 390 {lab=REF}
N 700 480 700 700 {lab=VSS}
N 700 450 725 450 {lab=VSS}
N 725 450 725 700 {lab=VSS}
N 700 300 580 300 {lab=REF}
N 700 300 1040 300 {lab=REF}
N 1040 360 1040 700 {lab=VSS}
N 1040 300 1340 300 {lab=REF}
N 1340 300 1620 300 {lab=REF}
N 1620 300 1740 300 {lab=REF}
N 1340 360 1620 360 {lab=REFG}
N 1620 360 1740 360 {lab=REFG}
N 1340 330 1315 330 {lab=VSS}
N 1315 330 1315 700 {lab=VSS}
N 1740 330 1765 330 {lab=VDD}
N 1765 330 1765 0 {lab=VDD}
N 1380 330 1400 330 {lab=RUNB}
N 1700 330 1680 330 {lab=RUN}
N 1740 360 1900 360 {lab=REFG}
N 1900 420 1900 700 {lab=VSS}
N 1900 360 2000 360 {lab=REFG}
N 2340 200 2350 200 {lab=REF}
N 2350 200 2350 170 {lab=REF}
N 2350 170 2340 170 {lab=REF}
N 2340 170 2340 140 {lab=REF}
N 2300 200 2300 260 {lab=GR2}
N 2300 260 2340 260 {lab=GR2}
N 2340 230 2340 420 {lab=GR2}
N 2300 450 2280 450 {lab=IB}
N 2340 480 2340 700 {lab=VSS}
N 2340 450 2365 450 {lab=VSS}
N 2365 450 2365 700 {lab=VSS}
N 2640 170 2640 0 {lab=VDD}
N 2640 200 2665 200 {lab=VDD}
N 2665 200 2665 0 {lab=VDD}
N 2600 200 2580 200 {lab=PB}
N 2640 230 2640 420 {lab=RTN}
N 2640 480 2640 700 {lab=VSS}
N 2640 450 2650 450 {lab=RTN}
N 2650 450 2650 420 {lab=RTN}
N 2650 420 2640 420 {lab=RTN}
N 2340 330 2580 330 {lab=GR2}
N 2580 330 2580 450 {lab=GR2}
N 2580 450 2600 450 {lab=GR2}
N 2640 330 2900 330 {lab=RTN}
N 2900 330 3140 330 {lab=RTN}
N 2900 270 3140 270 {lab=REF}
N 2900 300 2875 300 {lab=VDD}
N 2875 300 2875 0 {lab=VDD}
N 3140 300 3165 300 {lab=VSS}
N 3165 300 3165 700 {lab=VSS}
N 2940 300 2960 300 {lab=RUN}
N 3100 300 3080 300 {lab=RUNB}
N 3640 70 3640 0 {lab=VDD}
N 3640 100 3665 100 {lab=VDD}
N 3665 100 3665 0 {lab=VDD}
N 3600 100 3580 100 {lab=PB}
N 3640 130 3640 300 {lab=VC}
N 3640 360 3640 450 {lab=F}
N 3680 480 3680 420 {lab=F}
N 3680 420 3640 420 {lab=F}
N 3640 510 3640 700 {lab=VSS}
N 3640 480 3615 480 {lab=VSS}
N 3615 480 3615 700 {lab=VSS}
N 3640 200 3720 200 {lab=VC}
N 4340 120 4340 0 {lab=VDD}
N 4340 480 4340 700 {lab=VSS}
N 4340 150 4365 150 {lab=VDD}
N 4365 150 4365 0 {lab=VDD}
N 4340 450 4365 450 {lab=VSS}
N 4365 450 4365 700 {lab=VSS}
N 4300 150 4300 300 {lab=TRIM0}
N 4300 300 4300 450 {lab=TRIM0}
N 4340 180 4340 300 {lab=TB0}
N 4340 300 4340 420 {lab=TB0}
N 4300 300 4280 300 {lab=TRIM0}
N 4340 300 4380 300 {lab=TB0}
N 4600 120 4600 0 {lab=VDD}
N 4600 480 4600 700 {lab=VSS}
N 4600 150 4625 150 {lab=VDD}
N 4625 150 4625 0 {lab=VDD}
N 4600 450 4625 450 {lab=VSS}
N 4625 450 4625 700 {lab=VSS}
N 4560 150 4560 300 {lab=TRIM1}
N 4560 300 4560 450 {lab=TRIM1}
N 4600 180 4600 300 {lab=TB1}
N 4600 300 4600 420 {lab=TB1}
N 4560 300 4540 300 {lab=TRIM1}
N 4600 300 4640 300 {lab=TB1}
N 4860 120 4860 0 {lab=VDD}
N 4860 480 4860 700 {lab=VSS}
N 4860 150 4885 150 {lab=VDD}
N 4885 150 4885 0 {lab=VDD}
N 4860 450 4885 450 {lab=VSS}
N 4885 450 4885 700 {lab=VSS}
N 4820 150 4820 300 {lab=TRIM2}
N 4820 300 4820 450 {lab=TRIM2}
N 4860 180 4860 300 {lab=TB2}
N 4860 300 4860 420 {lab=TB2}
N 4820 300 4800 300 {lab=TRIM2}
N 4860 300 4900 300 {lab=TB2}
N -1260 1170 -1260 1100 {lab=VDD}
N -1260 1200 -1285 1200 {lab=VDD}
N -1285 1200 -1285 1100 {lab=VDD}
N -960 1170 -960 1100 {lab=VDD}
N -960 1200 -935 1200 {lab=VDD}
N -935 1200 -935 1100 {lab=VDD}
N -1220 1200 -1000 1200 {lab=X2}
N -1260 1275 -1200 1275 {lab=X2}
N -1200 1275 -1200 1200 {lab=X2}
N -1260 1230 -1260 1320 {lab=X2}
N -960 1230 -960 1320 {lab=OUT}
N -1220 1350 -1000 1350 {lab=VC}
N -1260 1350 -1285 1350 {lab=VSS}
N -1285 1350 -1285 1800 {lab=VSS}
N -960 1350 -935 1350 {lab=VSS}
N -935 1350 -935 1800 {lab=VSS}
N -1260 1380 -1260 1440 {lab=Y2A}
N -960 1380 -960 1440 {lab=Y2B}
N -1260 1470 -1285 1470 {lab=VSS}
N -960 1470 -935 1470 {lab=VSS}
N -1220 1470 -1200 1470 {lab=REFG}
N -1000 1470 -1020 1470 {lab=VGSENSE}
N -1260 1500 -1260 1540 {lab=T2}
N -1260 1540 -960 1540 {lab=T2}
N -960 1540 -960 1500 {lab=T2}
N -1110 1540 -1110 1580 {lab=T2}
N -1110 1640 -1110 1800 {lab=VSS}
N -1110 1610 -1085 1610 {lab=VSS}
N -1085 1610 -1085 1800 {lab=VSS}
N -1150 1610 -1170 1610 {lab=IB}
N -960 1275 -840 1275 {lab=OUT}
N -840 1275 -620 1275 {lab=OUT}
N -620 1275 -380 1275 {lab=OUT}
N -380 1275 -200 1275 {lab=OUT}
N -620 1335 -380 1335 {lab=VG}
N -380 1335 -200 1335 {lab=VG}
N -200 1335 -40 1335 {lab=VG}
N -840 1275 -840 1370 {lab=OUT}
N -620 1305 -645 1305 {lab=VSS}
N -645 1305 -645 1800 {lab=VSS}
N -200 1305 -175 1305 {lab=VDD}
N -175 1305 -175 1100 {lab=VDD}
N -580 1305 -560 1305 {lab=RUNB}
N -240 1305 -260 1305 {lab=RUN}
N 400 1170 400 1100 {lab=VDD}
N 400 1200 375 1200 {lab=VDD}
N 375 1200 375 1100 {lab=VDD}
N 700 1170 700 1100 {lab=VDD}
N 700 1200 725 1200 {lab=VDD}
N 725 1200 725 1100 {lab=VDD}
N 440 1200 660 1200 {lab=X4}
N 400 1275 460 1275 {lab=X4}
N 460 1275 460 1200 {lab=X4}
N 400 1230 400 1320 {lab=X4}
N 700 1230 700 1320 {lab=TC}
N 440 1350 660 1350 {lab=VC}
N 400 1350 375 1350 {lab=VSS}
N 375 1350 375 1800 {lab=VSS}
N 700 1350 725 1350 {lab=VSS}
N 725 1350 725 1800 {lab=VSS}
N 400 1380 400 1440 {lab=Y4A}
N 700 1380 700 1440 {lab=Y4B}
N 400 1470 375 1470 {lab=VSS}
N 700 1470 725 1470 {lab=VSS}
N 440 1470 460 1470 {lab=REF}
N 660 1470 640 1470 {lab=OUT}
N 400 1500 400 1540 {lab=T4}
N 400 1540 700 1540 {lab=T4}
N 700 1540 700 1500 {lab=T4}
N 550 1540 550 1580 {lab=T4}
N 550 1640 550 1800 {lab=VSS}
N 550 1610 575 1610 {lab=VSS}
N 575 1610 575 1800 {lab=VSS}
N 510 1610 490 1610 {lab=IB}
N 700 1275 1000 1275 {lab=TC}
N 1000 1335 1000 1800 {lab=VSS}
N 1000 1275 1320 1275 {lab=TC}
N 1320 1335 1620 1335 {lab=N1}
N 1620 1335 1760 1335 {lab=N1}
N 1760 1335 2040 1335 {lab=N1}
N 1620 1275 1760 1275 {lab=N2}
N 1760 1275 2040 1275 {lab=N2}
N 1620 1305 1595 1305 {lab=VDD}
N 1595 1305 1595 1100 {lab=VDD}
N 2040 1305 2065 1305 {lab=VSS}
N 2065 1305 2065 1800 {lab=VSS}
N 1660 1305 1680 1305 {lab=TRIM0}
N 2000 1305 1980 1305 {lab=TB0}
N 2040 1275 2260 1275 {lab=N2}
N 2260 1275 2540 1275 {lab=N2}
N 2540 1275 2680 1275 {lab=N2}
N 2260 1335 2540 1335 {lab=N3}
N 2540 1335 2680 1335 {lab=N3}
N 2260 1305 2235 1305 {lab=VSS}
N 2235 1305 2235 1800 {lab=VSS}
N 2680 1305 2705 1305 {lab=VDD}
N 2705 1305 2705 1100 {lab=VDD}
N 2300 1305 2320 1305 {lab=TB1}
N 2640 1305 2620 1305 {lab=TRIM1}
N 2680 1335 2900 1335 {lab=N3}
N 2900 1335 3040 1335 {lab=N3}
N 3040 1335 3320 1335 {lab=N3}
N 2900 1275 3040 1275 {lab=RTN}
N 3040 1275 3320 1275 {lab=RTN}
N 2900 1305 2875 1305 {lab=VDD}
N 2875 1305 2875 1100 {lab=VDD}
N 3320 1305 3345 1305 {lab=VSS}
N 3345 1305 3345 1800 {lab=VSS}
N 2940 1305 2960 1305 {lab=TRIM2}
N 3280 1305 3260 1305 {lab=TB2}
N 3320 1275 3540 1275 {lab=RTN}
N 3540 1275 3790 1275 {lab=RTN}
N 3540 1335 3790 1335 {lab=TC}
N 3540 1305 3515 1305 {lab=VSS}
N 3515 1305 3515 1800 {lab=VSS}
N 3790 1305 3815 1305 {lab=VDD}
N 3815 1305 3815 1100 {lab=VDD}
N 3580 1305 3600 1305 {lab=RUNB}
N 3750 1305 3730 1305 {lab=RUN}
N 4390 1150 4390 1100 {lab=VDD}
N 4790 1150 4790 1100 {lab=VDD}
N 4390 1210 4390 1270 {lab=S3A}
N 4790 1210 4790 1270 {lab=S3B}
N 4390 1300 4365 1300 {lab=VDD}
N 4365 1300 4365 1100 {lab=VDD}
N 4790 1300 4815 1300 {lab=VDD}
N 4815 1300 4815 1100 {lab=VDD}
N 4430 1300 4750 1300 {lab=X3}
N 4390 1385 4450 1385 {lab=X3}
N 4450 1385 4450 1300 {lab=X3}
N 4390 1330 4390 1440 {lab=X3}
N 4790 1330 4790 1440 {lab=VG}
N 4390 1470 4365 1470 {lab=VSS}
N 4365 1470 4365 1800 {lab=VSS}
N 4790 1470 4815 1470 {lab=VSS}
N 4815 1470 4815 1800 {lab=VSS}
N 4430 1470 4450 1470 {lab=OUT}
N 4750 1470 4730 1470 {lab=TC}
N 4390 1500 4390 1540 {lab=T3}
N 4390 1540 4790 1540 {lab=T3}
N 4790 1540 4790 1500 {lab=T3}
N 4590 1540 4590 1580 {lab=T3}
N 4590 1640 4590 1800 {lab=VSS}
N 4590 1610 4615 1610 {lab=VSS}
N 4615 1610 4615 1800 {lab=VSS}
N 4550 1610 4530 1610 {lab=IB}
N 4790 1385 4910 1385 {lab=VG}
N -1550 0 4885 0 {lab=VDD}
N -1300 700 5300 700 {lab=VSS}
N -1550 1100 4815 1100 {lab=VDD}
N -1550 1800 5300 1800 {lab=VSS}
N -1550 0 -1550 1100 {lab=VDD}
N 5300 700 5300 1800 {lab=VSS}
T {bias} -1400 -120 0 0 0.3 0.3 {}
T {EN low: PMOS bias gates to VDD} -1360 175 0 0 0.2 0.2 {}
T {EN low: NMOS bias gates to VSS} -1360 515 0 0 0.2 0.2 {}
T {EN low: follower gate to VSS} -1120 515 0 0 0.2 0.2 {}
T {EN low: cascode gates to VSS} -880 515 0 0 0.2 0.2 {}
T {IB diode, 5 fingers of 2 uA} -240 500 0 0 0.2 0.2 {}
T {2 uA into the PMOS bias diode} 370 440 0 0 0.2 0.2 {}
T {PMOS bias diode, 1 uA per um} 370 90 0 0 0.2 0.2 {}
T {references} 640 -120 0 0 0.3 0.3 {}
T {3.3 uA: 2.3 uA into the REF diode, 1 uA to PR2} 770 190 0 0 0.2 0.2 {}
T {L 14 um: 0.63 V, near zero TC at 2 uA} 770 440 0 0 0.2 0.2 {}
T {1 pF, REF noise pole near 1 MHz} 1060 400 0 0 0.2 0.2 {}
T {1.5 Mohm, keeps gm4 and postamp kickback off REFG} 1420 400 0 0 0.2 0.2 {}
T {0.6 pF, REFG pole at 180 kHz} 1920 460 0 0 0.2 0.2 {}
T {RUN low bypasses RG} 1220 250 0 0 0.2 0.2 {}
T {RUN low bypasses RG} 1780 250 0 0 0.2 0.2 {}
T {Rtc return follower} 2280 -120 0 0 0.3 0.3 {}
T {replica of PF2 at its density, hung from REF so RTN copies REF} 1920 120 0 0 0.2 0.2 {}
T {1 uA replica sink} 2410 440 0 0 0.2 0.2 {}
T {RTN follower, 12 uA, 0.15 uA/um like PR2} 2710 440 0 0 0.2 0.2 {}
T {10 uA follower source} 2710 190 0 0 0.2 0.2 {}
T {RUN low precharges REF from RTN} 3180 370 0 0 0.2 0.2 {}
T {RUN low precharges REF from RTN} 2780 400 0 0 0.2 0.2 {}
T {cascode bias} 3580 -120 0 0 0.3 0.3 {}
T {2 uA} 3710 90 0 0 0.2 0.2 {}
T {VC 0.2 V above the REF copy} 3700 300 0 0 0.2 0.2 {}
T {copy of the REF diode} 3710 500 0 0 0.2 0.2 {}
T {TRIM inverters} 4240 -120 0 0 0.3 0.3 {}
T {static CMOS} 4410 140 0 0 0.2 0.2 {}
T {static CMOS} 4410 440 0 0 0.2 0.2 {}
T {static CMOS} 4670 140 0 0 0.2 0.2 {}
T {static CMOS} 4670 440 0 0 0.2 0.2 {}
T {static CMOS} 4930 140 0 0 0.2 0.2 {}
T {static CMOS} 4930 440 0 0 0.2 0.2 {}
T {gm2, integrator on Cf} -1320 980 0 0 0.3 0.3 {}
T {RUN switches} -680 1040 0 0 0.3 0.3 {}
T {gm/Id 22, 450 uS at 20 uA} -1520 1460 0 0 0.2 0.2 {}
T {short L keeps T2 low at fast_hot} -890 1460 0 0 0.2 0.2 {}
T {cascode, gain near 90} -1460 1340 0 0 0.2 0.2 {}
T {cascode, gain near 90} -890 1400 0 0 0.2 0.2 {}
T {43 uA tail at tt} -1040 1660 0 0 0.2 0.2 {}
T {mirror, wide so that X2 leaves M2A room at 1.14 V and 85 C} -1520 1190 0 0 0.2 0.2 {}
T {mirror, diode near the OUT level} -890 1190 0 0 0.2 0.2 {}
T {Cf 60 fF, top plate on VG; 2.3 times against 2.1 times gm3, the extra 10 % holds the peaking time} -480 1390 0 0 0.2 0.2 {}
T {shorts Cf, takes the preamp bias while RUN is low} -610 1430 0 0 0.2 0.2 {}
T {shorts Cf while RUN is low} -160 1370 0 0 0.2 0.2 {}
T {gm4, integrator on C1} 340 980 0 0 0.3 0.3 {}
T {same density as gm3, so d holds over corners} 20 1460 0 0 0.2 0.2 {}
T {OUT up pulls current out of TC} 770 1460 0 0 0.2 0.2 {}
T {cascode, output far above Rtc} 120 1340 0 0 0.2 0.2 {}
T {cascode, output far above Rtc} 770 1400 0 0 0.2 0.2 {}
T {11 uA tail at tt} 620 1660 0 0 0.2 0.2 {}
T {W/L 4 keeps K4A in saturation} 140 1190 0 0 0.2 0.2 {}
T {W/L 4 keeps K4A in saturation} 770 1190 0 0 0.2 0.2 {}
T {1.48 pF: best tail at code 3 at tt} 1020 1360 0 0 0.2 0.2 {}
T {Rtc and trim} 1260 980 0 0 0.3 0.3 {}
T {34 kohm fixed} 1160 1390 0 0 0.2 0.2 {}
T {shorts R1 while TRIM0 is low} 1600 1210 0 0 0.2 0.2 {}
T {26 kohm, TRIM0} 1720 1410 0 0 0.2 0.2 {}
T {wide: 0.5 kohm at tt, 2 kohm at slow_cold} 1790 1370 0 0 0.2 0.2 {}
T {shorts R2 while TRIM1 is low} 2250 1370 0 0 0.2 0.2 {}
T {51 kohm, TRIM1} 2480 1410 0 0 0.2 0.2 {}
T {shorts R2 while TRIM1 is low} 2520 1210 0 0 0.2 0.2 {}
T {shorts R3 while TRIM2 is low} 2880 1210 0 0 0.2 0.2 {}
T {103 kohm, TRIM2} 3000 1410 0 0 0.2 0.2 {}
T {shorts R3 while TRIM2 is low} 3120 1370 0 0 0.2 0.2 {}
T {holds C1 at RTN while RUN is low} 3530 1390 0 0 0.2 0.2 {}
T {holds C1 at RTN while RUN is low} 3590 1210 0 0 0.2 0.2 {}
T {gm3, feedback into VG} 4330 980 0 0 0.3 0.3 {}
T {205 kohm: M3A and P3B keep their headroom at slow_cold} 4090 1160 0 0 0.2 0.2 {}
T {0.14 V drop, 0.22 V at slow_cold} 4860 1160 0 0 0.2 0.2 {}
T {two fingers of W/L 4 for headroom at ss and -20 C} 4090 1290 0 0 0.2 0.2 {}
T {two fingers of W/L 4 for headroom at ss and -20 C} 4860 1290 0 0 0.2 0.2 {}
T {7.6 uS at 0.6 uA: 2.1 times gm3 halves the shaper swing} 4090 1460 0 0 0.2 0.2 {}
T {Vov near 0.2 V; fingers at the old width, so the density holds over corners} 4860 1460 0 0 0.2 0.2 {}
T {1.2 uA; two fingers of the old 2 um, so the ratio to MB holds over corners} 4830 1660 0 0 0.2 0.2 {}
T {gm-C shaper: gm2 integrator on Cf, gm4 and gm3 close the RLC loop, Rtc cancels the 200 ns tail} -1700 -300 0 0 0.4 0.4 {}
C {iopin.sym} -40 1335 0 0 {name=p1 lab=VG}
C {ipin.sym} -1700 60 0 0 {name=p2 lab=VGSENSE}
C {opin.sym} -840 1370 0 0 {name=p3 lab=OUT}
C {opin.sym} 580 300 0 1 {name=p4 lab=REF}
C {ipin.sym} -1700 100 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -1700 140 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -1700 180 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -1700 220 0 0 {name=p8 lab=RUN}
C {ipin.sym} -1700 260 0 0 {name=p9 lab=RUNB}
C {ipin.sym} -200 390 0 0 {name=p10 lab=IB}
C {ipin.sym} -1700 300 0 0 {name=p11 lab=EN}
C {ipin.sym} -1700 340 0 0 {name=p12 lab=ENB}
C {iopin.sym} -1550 0 0 1 {name=p13 lab=VDD}
C {iopin.sym} -1550 1800 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 450 0 1 {name=MB l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 600 0 0 {name=MBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 450 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=PPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 100 0 0 {name=PPBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=PE l=2u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 450 0 0 {name=NE l=14u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 330 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1620 330 0 1 {name=RG w=0.5e-6 l=507e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 390 0 0 {name=CREFG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 330 0 1 {name=SGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 330 0 0 {name=SGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 200 0 0 {name=PR2 l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 450 0 0 {name=NR2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 450 0 0 {name=PF2 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 200 0 0 {name=PS2 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 600 0 0 {name=GR2SW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 300 0 0 {name=SRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 300 0 1 {name=SRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 100 0 0 {name=PC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3640 330 0 0 {name=RVC w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 480 0 1 {name=NC l=14u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 600 0 0 {name=VCSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 1470 0 1 {name=M2A l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 1470 0 0 {name=M2B l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 1350 0 1 {name=K2A l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 1350 0 0 {name=K2B l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1130 1610 0 0 {name=M2T l=2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 1200 0 1 {name=P2A l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 1200 0 0 {name=P2B l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -380 1305 2 0 {name=CF model=cap_cmim w=6.25e-6 l=6.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1470 0 1 {name=M4A l=2u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1470 0 0 {name=M4B l=2u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1350 0 1 {name=K4A l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1350 0 0 {name=K4B l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 1610 0 0 {name=M4T l=2u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 1 {name=P4A l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1200 0 0 {name=P4B l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 1305 0 0 {name=C1 model=cap_cmim w=31.4e-6 l=31.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4410 1470 0 1 {name=M3A l=2u w=0.42u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4770 1470 0 0 {name=M3B l=2u w=0.42u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 1610 0 0 {name=M3T l=12u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 1300 0 1 {name=P3A l=0.5u w=4.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4770 1300 0 0 {name=P3B l=0.5u w=4.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4390 1180 0 0 {name=R3A w=0.5e-6 l=63.75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4790 1180 0 1 {name=R3B w=0.5e-6 l=63.75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1320 1305 0 1 {name=R0 w=0.5e-6 l=12.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1760 1305 2 1 {name=R1 w=0.5e-6 l=9.45e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2540 1305 0 1 {name=R2 w=0.5e-6 l=18.9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3040 1305 2 1 {name=R3 w=0.5e-6 l=37.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1305 2 1 {name=S0N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1305 2 0 {name=S0P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1305 0 1 {name=S1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1305 0 0 {name=S1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1305 2 1 {name=S2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1305 2 0 {name=S2P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 150 0 0 {name=I0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 450 0 0 {name=I0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 150 0 0 {name=I1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 450 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 150 0 0 {name=I2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 450 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1305 0 1 {name=SFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1305 0 0 {name=SFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1305 2 0 {name=SCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3770 1305 2 1 {name=SCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1360 100 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1300 150 0 1 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1360 600 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1300 550 0 1 {name=l4 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1120 600 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1060 550 0 1 {name=l6 sig_type=std_logic lab=GR2}
C {lab_pin.sym} -880 600 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -820 550 0 1 {name=l8 sig_type=std_logic lab=VC}
C {lab_wire.sym} 420 200 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1400 330 0 1 {name=l10 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1680 330 0 0 {name=l11 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2000 360 0 1 {name=l12 sig_type=std_logic lab=REFG}
C {lab_pin.sym} 2340 140 0 1 {name=l13 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2280 450 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2580 200 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_wire.sym} 2460 330 0 0 {name=l16 sig_type=std_logic lab=GR2}
C {lab_pin.sym} 2960 300 0 1 {name=l17 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 3080 300 0 0 {name=l18 sig_type=std_logic lab=RUNB}
C {lab_wire.sym} 3000 270 0 0 {name=l19 sig_type=std_logic lab=REF}
C {lab_wire.sym} 2740 330 0 0 {name=l20 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 3580 100 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3720 200 0 1 {name=l22 sig_type=std_logic lab=VC}
C {lab_wire.sym} 3640 400 0 1 {name=l23 sig_type=std_logic lab=F}
C {lab_pin.sym} 4280 300 0 0 {name=l24 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 4380 300 0 1 {name=l25 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 4540 300 0 0 {name=l26 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 4640 300 0 1 {name=l27 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 4800 300 0 0 {name=l28 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 4900 300 0 1 {name=l29 sig_type=std_logic lab=TB2}
C {lab_pin.sym} -1200 1470 0 1 {name=l30 sig_type=std_logic lab=REFG}
C {lab_pin.sym} -1020 1470 0 0 {name=l31 sig_type=std_logic lab=VGSENSE}
C {lab_pin.sym} -1170 1610 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_wire.sym} -1110 1350 0 0 {name=l33 sig_type=std_logic lab=VC}
C {lab_wire.sym} -1260 1275 0 0 {name=l34 sig_type=std_logic lab=X2}
C {lab_wire.sym} -1260 1410 0 1 {name=l35 sig_type=std_logic lab=Y2A}
C {lab_wire.sym} -960 1410 0 0 {name=l36 sig_type=std_logic lab=Y2B}
C {lab_wire.sym} -1110 1540 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} -560 1305 0 1 {name=l38 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -260 1305 0 0 {name=l39 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 460 1470 0 1 {name=l40 sig_type=std_logic lab=REF}
C {lab_pin.sym} 640 1470 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 490 1610 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_wire.sym} 550 1350 0 0 {name=l43 sig_type=std_logic lab=VC}
C {lab_wire.sym} 400 1275 0 0 {name=l44 sig_type=std_logic lab=X4}
C {lab_wire.sym} 400 1410 0 1 {name=l45 sig_type=std_logic lab=Y4A}
C {lab_wire.sym} 700 1410 0 0 {name=l46 sig_type=std_logic lab=Y4B}
C {lab_wire.sym} 550 1540 0 1 {name=l47 sig_type=std_logic lab=T4}
C {lab_wire.sym} 1120 1275 0 0 {name=l48 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1680 1305 0 1 {name=l49 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1980 1305 0 0 {name=l50 sig_type=std_logic lab=TB0}
C {lab_wire.sym} 1440 1335 0 0 {name=l51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2320 1305 0 1 {name=l52 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2620 1305 0 0 {name=l53 sig_type=std_logic lab=TRIM1}
C {lab_wire.sym} 2160 1275 0 0 {name=l54 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2960 1305 0 1 {name=l55 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3260 1305 0 0 {name=l56 sig_type=std_logic lab=TB2}
C {lab_wire.sym} 2800 1335 0 0 {name=l57 sig_type=std_logic lab=N3}
C {lab_pin.sym} 3600 1305 0 1 {name=l58 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 3730 1305 0 0 {name=l59 sig_type=std_logic lab=RUN}
C {lab_wire.sym} 3440 1275 0 0 {name=l60 sig_type=std_logic lab=RTN}
C {lab_wire.sym} 3680 1335 0 0 {name=l61 sig_type=std_logic lab=TC}
C {lab_pin.sym} 4450 1470 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4730 1470 0 0 {name=l63 sig_type=std_logic lab=TC}
C {lab_pin.sym} 4530 1610 0 0 {name=l64 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4910 1385 0 1 {name=l65 sig_type=std_logic lab=VG}
C {lab_wire.sym} 4390 1240 0 1 {name=l66 sig_type=std_logic lab=S3A}
C {lab_wire.sym} 4790 1240 0 0 {name=l67 sig_type=std_logic lab=S3B}
C {lab_wire.sym} 4390 1385 0 0 {name=l68 sig_type=std_logic lab=X3}
C {lab_wire.sym} 4590 1540 0 1 {name=l69 sig_type=std_logic lab=T3}
