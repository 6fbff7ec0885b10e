v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 380 70 380 0 {lab=VDD}
N 380 100 405 100 {lab=VDD}
N 405 100 405 0 {lab=VDD}
N 340 100 340 160 {lab=PB}
N 340 160 380 160 {lab=PB}
N 380 130 380 220 {lab=PB}
N 380 220 380 450 {lab=PB}
N 380 480 405 480 {lab=VSS}
N 405 480 405 870 {lab=VSS}
N 380 510 380 560 {lab=NPS}
N 380 620 380 870 {lab=VSS}
N 0 480 -25 480 {lab=VSS}
N -25 480 -25 870 {lab=VSS}
N 0 510 0 560 {lab=NBS}
N 0 620 0 870 {lab=VSS}
N 40 480 340 480 {lab=IB}
N 0 450 0 420 {lab=IB}
N -200 420 0 420 {lab=IB}
N 0 420 60 420 {lab=IB}
N 60 420 60 480 {lab=IB}
N 380 220 600 220 {lab=PB}
N 600 220 740 220 {lab=PB}
N 600 280 740 280 {lab=PT}
N 740 250 765 250 {lab=VDD}
N 765 250 765 0 {lab=VDD}
N 700 250 680 250 {lab=RUN}
N 1000 220 1000 0 {lab=VDD}
N 740 280 1000 280 {lab=PT}
N 1000 280 1080 280 {lab=PT}
N 1400 70 1400 0 {lab=VDD}
N 1400 100 1425 100 {lab=VDD}
N 1425 100 1425 0 {lab=VDD}
N 1360 100 1340 100 {lab=PT}
N 1400 130 1400 350 {lab=VCAS}
N 1400 380 1375 380 {lab=VSS}
N 1375 380 1375 870 {lab=VSS}
N 1440 380 1440 320 {lab=VCAS}
N 1440 320 1400 320 {lab=VCAS}
N 1400 410 1400 460 {lab=CB1}
N 1400 520 1400 610 {lab=VPC}
N 1400 670 1400 870 {lab=VSS}
N 1400 565 1640 565 {lab=VPC}
N 1640 625 1640 870 {lab=VSS}
N 1400 230 1880 230 {lab=VCAS}
N 1880 290 1880 870 {lab=VSS}
N 1880 230 1960 230 {lab=VCAS}
N -1400 1320 -1400 1250 {lab=VDD}
N -1400 1350 -1375 1350 {lab=VDD}
N -1375 1350 -1375 1250 {lab=VDD}
N -1440 1350 -1460 1350 {lab=PT}
N -1400 1380 -1400 1670 {lab=WA}
N -1400 1670 -1400 1700 {lab=WA}
N -1400 1670 -1340 1670 {lab=WA}
N -1340 1670 -1340 1730 {lab=WA}
N -1400 1730 -1425 1730 {lab=VSS}
N -1425 1730 -1425 2120 {lab=VSS}
N -1400 1760 -1400 2120 {lab=VSS}
N -1000 1300 -1000 1250 {lab=VDD}
N -1000 1360 -1000 1420 {lab=PFD}
N -1000 1450 -975 1450 {lab=VDD}
N -975 1450 -975 1250 {lab=VDD}
N -1040 1450 -1040 1510 {lab=PF}
N -1040 1510 -1000 1510 {lab=PF}
N -1000 1480 -1000 1700 {lab=PF}
N -1360 1730 -1040 1730 {lab=WA}
N -1000 1730 -975 1730 {lab=VSS}
N -975 1730 -975 2120 {lab=VSS}
N -1000 1760 -1000 1810 {lab=WBS}
N -1000 1870 -1000 2120 {lab=VSS}
N -1000 1550 -720 1550 {lab=PF}
N -720 1550 -580 1550 {lab=PF}
N -720 1610 -580 1610 {lab=PFF}
N -580 1580 -555 1580 {lab=VDD}
N -555 1580 -555 1250 {lab=VDD}
N -620 1580 -640 1580 {lab=RUN}
N -320 1550 -320 1250 {lab=VDD}
N -580 1610 -320 1610 {lab=PFF}
N -20 1300 -20 1250 {lab=VDD}
N -20 1360 -20 1420 {lab=PFX2}
N -20 1450 5 1450 {lab=VDD}
N 5 1450 5 1250 {lab=VDD}
N -1000 1670 -80 1670 {lab=PF}
N -80 1670 -80 1450 {lab=PF}
N -80 1450 -60 1450 {lab=PF}
N -20 1480 -20 1700 {lab=NF}
N 20 1730 20 1670 {lab=NF}
N 20 1670 -20 1670 {lab=NF}
N -20 1730 -45 1730 {lab=VSS}
N -45 1730 -45 2120 {lab=VSS}
N -20 1760 -20 1810 {lab=NFD}
N -20 1870 -20 2120 {lab=VSS}
N -20 1550 200 1550 {lab=NF}
N 200 1550 340 1550 {lab=NF}
N 200 1610 340 1610 {lab=NFF}
N 340 1580 365 1580 {lab=VSS}
N 365 1580 365 2120 {lab=VSS}
N 300 1580 280 1580 {lab=RUNB}
N 200 1610 200 1670 {lab=NFF}
N 200 1730 200 2120 {lab=VSS}
N 1340 1320 1340 1250 {lab=VDD}
N 1340 1350 1365 1350 {lab=VDD}
N 1365 1350 1365 1250 {lab=VDD}
N 1300 1350 1280 1350 {lab=PT}
N 1340 1380 1340 1590 {lab=TAIL}
N 1200 1620 1200 1590 {lab=TAIL}
N 1200 1590 1480 1590 {lab=TAIL}
N 1480 1590 1480 1620 {lab=TAIL}
N 1200 1650 1190 1650 {lab=TAIL}
N 1190 1650 1190 1620 {lab=TAIL}
N 1190 1620 1200 1620 {lab=TAIL}
N 1480 1650 1490 1650 {lab=TAIL}
N 1490 1650 1490 1620 {lab=TAIL}
N 1490 1620 1480 1620 {lab=TAIL}
N 1240 1650 1260 1650 {lab=VREF}
N 1440 1650 1420 1650 {lab=INSENSE}
N 1200 1680 1200 1740 {lab=X2}
N 1480 1680 1480 1740 {lab=X1}
N 1200 1770 1190 1770 {lab=TAIL}
N 1190 1770 1190 1650 {lab=TAIL}
N 1480 1770 1490 1770 {lab=TAIL}
N 1490 1770 1490 1650 {lab=TAIL}
N 1240 1770 1440 1770 {lab=VPC}
N 1200 1800 1200 1850 {lab=F2}
N 1200 1850 800 1850 {lab=F2}
N 1480 1800 1480 1850 {lab=F1}
N 1480 1850 1880 1850 {lab=F1}
N 800 1320 800 1250 {lab=VDD}
N 800 1350 775 1350 {lab=VDD}
N 775 1350 775 1250 {lab=VDD}
N 800 1380 800 1760 {lab=D}
N 800 1820 800 1880 {lab=F2}
N 800 1940 800 1990 {lab=S2}
N 800 2050 800 2120 {lab=VSS}
N 800 1790 775 1790 {lab=VSS}
N 775 1790 775 2120 {lab=VSS}
N 800 1910 775 1910 {lab=VSS}
N 1880 1320 1880 1250 {lab=VDD}
N 1880 1350 1905 1350 {lab=VDD}
N 1905 1350 1905 1250 {lab=VDD}
N 1880 1380 1880 1760 {lab=GATE}
N 1880 1820 1880 1880 {lab=F1}
N 1880 1940 1880 1990 {lab=S1}
N 1880 2050 1880 2120 {lab=VSS}
N 1880 1790 1905 1790 {lab=VSS}
N 1905 1790 1905 2120 {lab=VSS}
N 1880 1910 1905 1910 {lab=VSS}
N 840 1350 860 1350 {lab=PT}
N 1840 1350 1820 1350 {lab=PT}
N 840 1790 860 1790 {lab=VCAS}
N 1840 1790 1820 1790 {lab=VCAS}
N 840 1910 1840 1910 {lab=D}
N 800 1440 1000 1440 {lab=D}
N 800 1670 950 1670 {lab=D}
N 950 1670 950 1910 {lab=D}
N 1000 1470 1025 1470 {lab=VDD}
N 1025 1470 1025 1250 {lab=VDD}
N 960 1470 940 1470 {lab=RUNB}
N 1880 1440 1820 1440 {lab=GATE}
N 1000 1500 1000 1530 {lab=RLD}
N 1000 1530 1820 1530 {lab=RLD}
N 1820 1530 1820 1500 {lab=RLD}
N 2620 1300 2620 1250 {lab=VDD}
N 2620 1360 2620 1390 {lab=PFX}
N 2620 1420 2645 1420 {lab=VDD}
N 2645 1420 2645 1250 {lab=VDD}
N 2580 1420 2560 1420 {lab=PFF}
N 2620 1450 2620 1520 {lab=OUT}
N 1880 1550 2580 1550 {lab=GATE}
N 2620 1550 2645 1550 {lab=VSS}
N 2645 1550 2645 2120 {lab=VSS}
N 2620 1580 2620 1760 {lab=IN}
N 2580 1790 2560 1790 {lab=NFF}
N 2620 1790 2645 1790 {lab=VSS}
N 2620 1820 2620 1880 {lab=NFX}
N 2620 1940 2620 2120 {lab=VSS}
N 2620 1485 2770 1485 {lab=OUT}
N 2450 1550 2450 1670 {lab=GATE}
N 2450 1670 2420 1670 {lab=GATE}
N 2380 1640 2380 1250 {lab=VDD}
N 2380 1700 2380 1720 {lab=IN}
N 2380 1720 2620 1720 {lab=IN}
N 2380 1720 2380 1810 {lab=IN}
N 2380 1670 2355 1670 {lab=VSS}
N 2355 1670 2355 2120 {lab=VSS}
N -1500 70 -1500 0 {lab=VDD}
N -1500 100 -1475 100 {lab=VDD}
N -1475 100 -1475 0 {lab=VDD}
N -1540 100 -1560 100 {lab=EN}
N -1500 130 -1500 150 {lab=PB}
N -1260 70 -1260 0 {lab=VDD}
N -1260 100 -1235 100 {lab=VDD}
N -1235 100 -1235 0 {lab=VDD}
N -1300 100 -1320 100 {lab=EN}
N -1260 130 -1260 150 {lab=PT}
N -1020 70 -1020 0 {lab=VDD}
N -1020 100 -995 100 {lab=VDD}
N -995 100 -995 0 {lab=VDD}
N -1060 100 -1080 100 {lab=EN}
N -1020 130 -1020 150 {lab=PF}
N -780 70 -780 0 {lab=VDD}
N -780 100 -755 100 {lab=VDD}
N -755 100 -755 0 {lab=VDD}
N -820 100 -840 100 {lab=EN}
N -780 130 -780 150 {lab=PFF}
N -1500 470 -1500 520 {lab=VSS}
N -1500 440 -1475 440 {lab=VSS}
N -1475 440 -1475 520 {lab=VSS}
N -1540 440 -1560 440 {lab=ENB}
N -1500 410 -1500 390 {lab=IN}
N -1260 470 -1260 520 {lab=VSS}
N -1260 440 -1235 440 {lab=VSS}
N -1235 440 -1235 520 {lab=VSS}
N -1300 440 -1320 440 {lab=ENB}
N -1260 410 -1260 390 {lab=IB}
N -1020 470 -1020 520 {lab=VSS}
N -1020 440 -995 440 {lab=VSS}
N -995 440 -995 520 {lab=VSS}
N -1060 440 -1080 440 {lab=ENB}
N -1020 410 -1020 390 {lab=D}
N -780 470 -780 520 {lab=VSS}
N -780 440 -755 440 {lab=VSS}
N -755 440 -755 520 {lab=VSS}
N -820 440 -840 440 {lab=ENB}
N -780 410 -780 390 {lab=VCAS}
N -540 470 -540 520 {lab=VSS}
N -540 440 -515 440 {lab=VSS}
N -515 440 -515 520 {lab=VSS}
N -580 440 -600 440 {lab=ENB}
N -540 410 -540 390 {lab=WA}
N -1620 520 -515 520 {lab=VSS}
N -1620 520 -1620 870 {lab=VSS}
N -1500 800 -1500 870 {lab=VSS}
N -1500 770 -1475 770 {lab=VSS}
N -1475 770 -1475 870 {lab=VSS}
N -1540 770 -1560 770 {lab=ENB}
N -1500 740 -1500 720 {lab=NF}
N -1260 800 -1260 870 {lab=VSS}
N -1260 770 -1235 770 {lab=VSS}
N -1235 770 -1235 870 {lab=VSS}
N -1300 770 -1320 770 {lab=ENB}
N -1260 740 -1260 720 {lab=NFF}
N -1020 800 -1020 870 {lab=VSS}
N -1020 770 -995 770 {lab=VSS}
N -995 770 -995 870 {lab=VSS}
N -1060 770 -1080 770 {lab=RUNB}
N -1020 740 -1020 720 {lab=GATE}
N -780 800 -780 820 {lab=VREF}
N -780 770 -755 770 {lab=VSS}
N -755 770 -755 870 {lab=VSS}
N -820 770 -840 770 {lab=RUNB}
N -780 740 -780 720 {lab=IN}
N -1750 0 1425 0 {lab=VDD}
N -1620 870 3020 870 {lab=VSS}
N -1750 1250 2645 1250 {lab=VDD}
N -1750 2120 3020 2120 {lab=VSS}
N -1750 0 -1750 1250 {lab=VDD}
N 3020 870 3020 2120 {lab=VSS}
T {reference} -60 -120 0 0 0.3 0.3 {}
T {four unit fingers: the tail's mirror ratio 105, half the mismatch of one} 480 90 0 0 0.2 0.2 {}
T {copy of MNIB, 9.8 uA: 2.45 uA a finger of MPREF} 480 470 0 0 0.2 0.2 {}
T {20.5 k, RIB and 2.5 %: the tail at 1.05 mA} 480 580 0 0 0.2 0.2 {}
T {IB diode, long L to match MNP} -270 520 0 0 0.2 0.2 {}
T {20 k, 0.2 V of degeneration} -240 585 0 0 0.2 0.2 {}
T {1 M with CFP: corner near 0.8 MHz} 420 320 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} 720 345 0 0 0.2 0.2 {}
T {0.2 pF, small enough to settle before RUN} 920 380 0 0 0.2 0.2 {}
T {cascode bias} 1300 -120 0 0 0.3 0.3 {}
T {5 uA: twice the unit finger's width} 1500 90 0 0 0.2 0.2 {}
T {copy of MNC1 near its current density} 1470 370 0 0 0.2 0.2 {}
T {59 k: F1 and F2 near 0.43 V} 1180 480 0 0 0.2 0.2 {}
T {31 k: VPC at 0.15 V} 1230 630 0 0 0.2 0.2 {}
T {1 pF: cascode gate noise} 1660 660 0 0 0.2 0.2 {}
T {1 pF: cascode gate noise} 1900 320 0 0 0.2 0.2 {}
T {follower bias} -1500 1130 0 0 0.3 0.3 {}
T {1.8 uA into the Widlar diode} -1300 1340 0 0 0.2 0.2 {}
T {weak inversion} -1680 1780 0 0 0.2 0.2 {}
T {110 k: the same 0.2 V at twice the current} -960 1270 0 0 0.2 0.2 {}
T {two MPFS fingers: twice the current, faster wake} -900 1440 0 0 0.2 0.2 {}
T {four times MNWA} -900 1720 0 0 0.2 0.2 {}
T {24 k rhigh: 1.8 uA, rising faster than T} -940 1890 0 0 0.2 0.2 {}
T {1 M with CFPF: corner near 1.6 MHz} -920 1520 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} -520 1510 0 0 0.2 0.2 {}
T {0.1 pF} -440 1630 0 0 0.2 0.2 {}
T {110 k, as RPFD} 20 1270 0 0 0.2 0.2 {}
T {feeds MNFD at twice the sink current} 80 1440 0 0 0.2 0.2 {}
T {two MNFS fingers} -220 1780 0 0 0.2 0.2 {}
T {110 k, as RPFD} 80 1910 0 0 0.2 0.2 {}
T {1 M with CFNF: corner near 1.6 MHz} 0 1520 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} 400 1510 0 0 0.2 0.2 {}
T {0.1 pF} 220 1750 0 0 0.2 0.2 {}
T {folding and load} 700 1130 0 0 0.3 0.3 {}
T {input pair} 1280 1190 0 0 0.3 0.3 {}
T {1.0 mA, 420 unit fingers} 1440 1340 0 0 0.2 0.2 {}
T {36 uA cascode branch: MNC1 keeps the signal against the sinks} 380 1410 0 0 0.2 0.2 {}
T {matched to MP3} 1940 1290 0 0 0.2 0.2 {}
T {gm/Id 21 at 0.5 mA; minimum L keeps the gate small} 1550 1640 0 0 0.2 0.2 {}
T {matched to MP1} 1020 1640 0 0 0.2 0.2 {}
T {keeps the fold swing off the Cgd of MP1} 1550 1760 0 0 0.2 0.2 {}
T {matched to MPC1} 1020 1760 0 0 0.2 0.2 {}
T {matched to MNC1} 650 1830 0 0 0.2 0.2 {}
T {weak inversion for the most gm at 17 uA} 1920 1830 0 0 0.2 0.2 {}
T {matched to MNS1; MNC2 closes its diode loop} 850 1940 0 0 0.2 0.2 {}
T {0.52 mA at gm/Id 9, degenerated for low noise} 1540 1940 0 0 0.2 0.2 {}
T {matched to RS1} 970 2030 0 0 0.2 0.2 {}
T {300 ohm, 0.15 V} 1600 2030 0 0 0.2 0.2 {}
T {18 k: A near 58, output pole above 1 Grad/s} 1520 1550 0 0 0.2 0.2 {}
T {opens the load while RUN is low; 1 k of the load} 860 1550 0 0 0.2 0.2 {}
T {follower sources} 2280 1130 0 0 0.3 0.3 {}
T {420 k: 25 nA under MNFS, which MNK makes up} 2660 1270 0 0 0.2 0.2 {}
T {source into OUT, one finger of MPFD} 2720 1410 0 0 0.2 0.2 {}
T {common-gate follower, gm/Id 27 at 0.5 uA} 2720 1540 0 0 0.2 0.2 {}
T {sink at IN, one finger of MNFD} 2720 1780 0 0 0.2 0.2 {}
T {400 k: leaves 0.2 V for MNFS at IN = 0.4 V} 2660 1900 0 0 0.2 0.2 {}
T {overload catcher: off at rest, feeds IN from VDD when GATE flies up} 1900 1720 0 0 0.2 0.2 {}
T {RUN and power-down switches} -1600 -120 0 0 0.3 0.3 {}
T {bias gate to its off rail} -1560 175 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1320 175 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1080 175 0 0 0.2 0.2 {}
T {bias gate to its off rail} -840 175 0 0 0.2 0.2 {}
T {IN to VSS in power-down} -1560 355 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1320 355 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1080 355 0 0 0.2 0.2 {}
T {bias gate to its off rail} -840 355 0 0 0.2 0.2 {}
T {bias gate to its off rail} -600 355 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1560 685 0 0 0.2 0.2 {}
T {bias gate to its off rail} -1320 685 0 0 0.2 0.2 {}
T {follower off while RUN is low; wide because MP1's current lands here} -1080 640 0 0 0.2 0.2 {}
T {ties IN to VREF while RUN is low} -840 685 0 0 0.2 0.2 {}
T {regulated current follower} -1900 -300 0 0 0.4 0.4 {}
C {iopin.sym} 2380 1810 0 0 {name=p1 lab=IN}
C {ipin.sym} -1900 60 0 0 {name=p2 lab=INSENSE}
C {iopin.sym} 2770 1485 0 0 {name=p3 lab=OUT}
C {ipin.sym} -1900 100 0 0 {name=p4 lab=VREF}
C {iopin.sym} -200 420 0 1 {name=p5 lab=IB}
C {ipin.sym} -1900 140 0 0 {name=p6 lab=EN}
C {ipin.sym} -1900 180 0 0 {name=p7 lab=ENB}
C {ipin.sym} -1900 220 0 0 {name=p8 lab=RUN}
C {ipin.sym} -1900 260 0 0 {name=p9 lab=RUNB}
C {iopin.sym} -1750 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1750 2120 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 480 0 1 {name=MNIB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 590 0 0 {name=RIB w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=MNP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 590 0 1 {name=RNP w=0.5e-6 l=39.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MPREF l=0.25u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 600 250 0 1 {name=RFP w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 250 2 0 {name=CFP model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1350 0 0 {name=MPT l=0.25u w=420u ng=420 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1650 0 0 {name=MP1 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1650 0 1 {name=MP2 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1770 0 0 {name=MPC1 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1770 0 1 {name=MPC2 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1350 0 1 {name=MP3 l=0.25u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1350 0 0 {name=MP4 l=0.25u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1790 0 0 {name=MNC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1790 0 1 {name=MNC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1910 0 0 {name=MNS1 l=1u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 2020 0 1 {name=RS1 w=5e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1910 0 1 {name=MNS2 l=1u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 2020 0 0 {name=RS2 w=5e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1470 0 1 {name=RL w=0.5e-6 l=34.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1470 0 0 {name=MPRS l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=MPCB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 380 0 1 {name=MNCB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 490 0 0 {name=RCB1 w=0.5e-6 l=114.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=RCB2 w=0.5e-6 l=60.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 260 0 0 {name=CCB model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 595 0 0 {name=CPC model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1550 0 0 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1670 0 1 {name=MNK l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 1350 0 0 {name=MPA l=0.25u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 1730 0 1 {name=MNWA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 1730 0 0 {name=MNWB l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1000 1840 0 1 {name=RW w=0.5e-6 l=8.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 1450 0 0 {name=MPFD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1000 1330 0 1 {name=RPFD w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -720 1580 0 1 {name=RFPF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -320 1580 2 0 {name=CFPF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1580 2 1 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1420 0 0 {name=MPFS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2620 1330 0 1 {name=RPFS w=0.5e-6 l=156e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 1450 0 0 {name=MPFS2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 1330 0 1 {name=RPFS2 w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1730 0 1 {name=MNFD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 1840 0 0 {name=RNFD w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 1580 0 1 {name=RFNF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=CFNF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1580 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1790 0 0 {name=MNFS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2620 1910 0 1 {name=RNFS w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 770 0 0 {name=MSRV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 770 0 0 {name=MSRG l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 250 2 1 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 440 0 0 {name=MSEI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 440 0 0 {name=MSE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 440 0 0 {name=MSE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 440 0 0 {name=MSE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 440 0 0 {name=MSE4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 770 0 0 {name=MSE5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 770 0 0 {name=MSE6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 100 0 0 {name=MSE7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 100 0 0 {name=MSE8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 100 0 0 {name=MSE9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 0 {name=MSE10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 0 540 0 1 {name=l1 sig_type=std_logic lab=NBS}
C {lab_wire.sym} 380 540 0 0 {name=l2 sig_type=std_logic lab=NPS}
C {lab_pin.sym} 680 250 0 0 {name=l3 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1080 280 0 1 {name=l4 sig_type=std_logic lab=PT}
C {lab_wire.sym} 480 220 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1340 100 0 0 {name=l6 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1960 230 0 1 {name=l7 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} 1560 565 0 0 {name=l8 sig_type=std_logic lab=VPC}
C {lab_wire.sym} 1400 435 0 1 {name=l9 sig_type=std_logic lab=CB1}
C {lab_pin.sym} -1460 1350 0 0 {name=l10 sig_type=std_logic lab=PT}
C {lab_wire.sym} -1400 1550 0 1 {name=l11 sig_type=std_logic lab=WA}
C {lab_wire.sym} -1000 1388 0 0 {name=l12 sig_type=std_logic lab=PFD}
C {lab_wire.sym} -1000 1785 0 0 {name=l13 sig_type=std_logic lab=WBS}
C {lab_pin.sym} -640 1580 0 0 {name=l14 sig_type=std_logic lab=RUN}
C {lab_wire.sym} -380 1610 0 0 {name=l15 sig_type=std_logic lab=PFF}
C {lab_wire.sym} -840 1670 0 0 {name=l16 sig_type=std_logic lab=PF}
C {lab_wire.sym} -20 1388 0 0 {name=l17 sig_type=std_logic lab=PFX2}
C {lab_wire.sym} -20 1785 0 1 {name=l18 sig_type=std_logic lab=NFD}
C {lab_pin.sym} 280 1580 0 0 {name=l19 sig_type=std_logic lab=RUNB}
C {lab_wire.sym} 100 1550 0 0 {name=l20 sig_type=std_logic lab=NF}
C {lab_wire.sym} 300 1610 0 0 {name=l21 sig_type=std_logic lab=NFF}
C {lab_pin.sym} 1280 1350 0 0 {name=l22 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1260 1650 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1420 1650 0 0 {name=l24 sig_type=std_logic lab=INSENSE}
C {lab_wire.sym} 1370 1770 0 0 {name=l25 sig_type=std_logic lab=VPC}
C {lab_wire.sym} 1340 1590 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1200 1710 0 1 {name=l27 sig_type=std_logic lab=X2}
C {lab_wire.sym} 1480 1710 0 0 {name=l28 sig_type=std_logic lab=X1}
C {lab_pin.sym} 860 1350 0 1 {name=l29 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 1350 0 0 {name=l30 sig_type=std_logic lab=PT}
C {lab_pin.sym} 860 1790 0 1 {name=l31 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1820 1790 0 0 {name=l32 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} 800 1975 0 1 {name=l33 sig_type=std_logic lab=S2}
C {lab_wire.sym} 1880 1975 0 0 {name=l34 sig_type=std_logic lab=S1}
C {lab_wire.sym} 800 1840 0 1 {name=l35 sig_type=std_logic lab=F2}
C {lab_wire.sym} 1880 1840 0 0 {name=l36 sig_type=std_logic lab=F1}
C {lab_pin.sym} 940 1470 0 0 {name=l37 sig_type=std_logic lab=RUNB}
C {lab_wire.sym} 800 1410 0 1 {name=l38 sig_type=std_logic lab=D}
C {lab_wire.sym} 1880 1410 0 0 {name=l39 sig_type=std_logic lab=GATE}
C {lab_wire.sym} 1280 1530 0 0 {name=l40 sig_type=std_logic lab=RLD}
C {lab_pin.sym} 2560 1420 0 0 {name=l41 sig_type=std_logic lab=PFF}
C {lab_pin.sym} 2560 1790 0 0 {name=l42 sig_type=std_logic lab=NFF}
C {lab_wire.sym} 2620 1388 0 0 {name=l43 sig_type=std_logic lab=PFX}
C {lab_wire.sym} 2620 1850 0 0 {name=l44 sig_type=std_logic lab=NFX}
C {lab_pin.sym} -1560 100 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1500 150 0 1 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1320 100 0 0 {name=l47 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1260 150 0 1 {name=l48 sig_type=std_logic lab=PT}
C {lab_pin.sym} -1080 100 0 0 {name=l49 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1020 150 0 1 {name=l50 sig_type=std_logic lab=PF}
C {lab_pin.sym} -840 100 0 0 {name=l51 sig_type=std_logic lab=EN}
C {lab_pin.sym} -780 150 0 1 {name=l52 sig_type=std_logic lab=PFF}
C {lab_pin.sym} -1560 440 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1500 390 0 1 {name=l54 sig_type=std_logic lab=IN}
C {lab_pin.sym} -1320 440 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1260 390 0 1 {name=l56 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1080 440 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1020 390 0 1 {name=l58 sig_type=std_logic lab=D}
C {lab_pin.sym} -840 440 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -780 390 0 1 {name=l60 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -600 440 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -540 390 0 1 {name=l62 sig_type=std_logic lab=WA}
C {lab_pin.sym} -1560 770 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1500 720 0 1 {name=l64 sig_type=std_logic lab=NF}
C {lab_pin.sym} -1320 770 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1260 720 0 1 {name=l66 sig_type=std_logic lab=NFF}
C {lab_pin.sym} -1080 770 0 0 {name=l67 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -1020 720 0 1 {name=l68 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -780 820 0 0 {name=l69 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -840 770 0 0 {name=l70 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -780 720 0 1 {name=l71 sig_type=std_logic lab=IN}
