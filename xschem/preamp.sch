v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 380 100 405 100 {lab=VDD}
N 405 0 405 100 {lab=VDD}
N 340 100 340 160 {lab=PB}
N 340 160 380 160 {lab=PB}
N 380 130 380 160 {lab=PB}
N 380 160 380 220 {lab=PB}
N 380 220 480 220 {lab=PB}
N 480 220 600 220 {lab=PB}
N 600 220 740 220 {lab=PB}
N 600 280 740 280 {lab=PT}
N 740 250 765 250 {lab=VDD}
N 765 0 765 250 {lab=VDD}
N 680 250 700 250 {lab=RUN}
N 1000 0 1000 220 {lab=VDD}
N 740 280 1000 280 {lab=PT}
N 1000 280 1080 280 {lab=PT}
N 1560 565 1640 565 {lab=VPC}
N 1640 625 1640 870 {lab=VSS}
N 1880 290 1880 870 {lab=VSS}
N 1880 230 1960 230 {lab=VCAS}
N -1000 1250 -1000 1300 {lab=VDD}
N -1000 1360 -1000 1388 {lab=PFD}
N -1000 1388 -1000 1420 {lab=PFD}
N -1000 1450 -975 1450 {lab=VDD}
N -975 1250 -975 1450 {lab=VDD}
N -1040 1450 -1040 1510 {lab=PF}
N -1040 1510 -1000 1510 {lab=PF}
N -1000 1480 -1000 1510 {lab=PF}
N -1000 1510 -1000 1550 {lab=PF}
N -1000 1550 -1000 1670 {lab=PF}
N -1000 1550 -720 1550 {lab=PF}
N -720 1550 -580 1550 {lab=PF}
N -720 1610 -580 1610 {lab=PFF}
N -580 1580 -555 1580 {lab=VDD}
N -555 1250 -555 1580 {lab=VDD}
N -640 1580 -620 1580 {lab=RUN}
N -320 1250 -320 1550 {lab=VDD}
N -580 1610 -380 1610 {lab=PFF}
N -380 1610 -320 1610 {lab=PFF}
N -20 1250 -20 1300 {lab=VDD}
N -20 1360 -20 1388 {lab=PFX2}
N -20 1388 -20 1420 {lab=PFX2}
N -20 1450 5 1450 {lab=VDD}
N 5 1250 5 1450 {lab=VDD}
N -1000 1670 -840 1670 {lab=PF}
N -840 1670 -80 1670 {lab=PF}
N -80 1450 -80 1670 {lab=PF}
N -80 1450 -60 1450 {lab=PF}
N -20 1480 -20 1550 {lab=NF}
N -20 1550 -20 1670 {lab=NF}
N -20 1670 -20 1700 {lab=NF}
N 20 1670 20 1730 {lab=NF}
N -20 1670 20 1670 {lab=NF}
N -45 1730 -20 1730 {lab=VSS}
N -45 1730 -45 2120 {lab=VSS}
N -20 1760 -20 1785 {lab=NFD}
N -20 1785 -20 1810 {lab=NFD}
N -20 1870 -20 2120 {lab=VSS}
N -20 1550 100 1550 {lab=NF}
N 100 1550 200 1550 {lab=NF}
N 200 1550 340 1550 {lab=NF}
N 200 1610 300 1610 {lab=NFF}
N 300 1610 340 1610 {lab=NFF}
N 340 1580 365 1580 {lab=VSS}
N 365 1580 365 2120 {lab=VSS}
N 280 1580 300 1580 {lab=RUNB}
N 200 1610 200 1670 {lab=NFF}
N 200 1730 200 2120 {lab=VSS}
N 1340 1350 1365 1350 {lab=VDD}
N 1365 1250 1365 1350 {lab=VDD}
N 1280 1350 1300 1350 {lab=PT}
N 1340 1380 1340 1590 {lab=TAIL}
N 1200 1590 1200 1620 {lab=TAIL}
N 1200 1590 1340 1590 {lab=TAIL}
N 1340 1590 1480 1590 {lab=TAIL}
N 1480 1590 1480 1620 {lab=TAIL}
N 1190 1650 1200 1650 {lab=TAIL}
N 1190 1620 1190 1650 {lab=TAIL}
N 1190 1620 1200 1620 {lab=TAIL}
N 1480 1650 1490 1650 {lab=TAIL}
N 1490 1620 1490 1650 {lab=TAIL}
N 1480 1620 1490 1620 {lab=TAIL}
N 1240 1650 1260 1650 {lab=VREF}
N 1420 1650 1440 1650 {lab=INSENSE}
N 1200 1680 1200 1710 {lab=X2}
N 1200 1710 1200 1740 {lab=X2}
N 1480 1680 1480 1710 {lab=X1}
N 1480 1710 1480 1740 {lab=X1}
N 1190 1770 1200 1770 {lab=TAIL}
N 1190 1650 1190 1770 {lab=TAIL}
N 1480 1770 1490 1770 {lab=TAIL}
N 1490 1650 1490 1770 {lab=TAIL}
N 1240 1770 1370 1770 {lab=VPC}
N 1370 1770 1440 1770 {lab=VPC}
N 1200 1800 1200 1850 {lab=F2}
N 800 1850 1200 1850 {lab=F2}
N 1480 1800 1480 1850 {lab=F1}
N 1480 1850 1880 1850 {lab=F1}
N 800 1410 800 1440 {lab=D}
N 800 1440 800 1670 {lab=D}
N 800 1670 800 1760 {lab=D}
N 800 1820 800 1840 {lab=F2}
N 800 1840 800 1850 {lab=F2}
N 775 1790 800 1790 {lab=VSS}
N 775 1790 775 1910 {lab=VSS}
N 775 1910 775 2120 {lab=VSS}
N 1880 1410 1880 1440 {lab=GATE}
N 1880 1440 1880 1550 {lab=GATE}
N 1880 1550 1880 1760 {lab=GATE}
N 1880 1820 1880 1840 {lab=F1}
N 1880 1840 1880 1850 {lab=F1}
N 1880 1790 1905 1790 {lab=VSS}
N 1905 1790 1905 1910 {lab=VSS}
N 1905 1910 1905 2120 {lab=VSS}
N 840 1790 860 1790 {lab=VCAS}
N 1820 1790 1840 1790 {lab=VCAS}
N 800 1440 1000 1440 {lab=D}
N 1000 1470 1025 1470 {lab=VDD}
N 1025 1250 1025 1470 {lab=VDD}
N 940 1470 960 1470 {lab=RUNB}
N 1820 1440 1880 1440 {lab=GATE}
N 1000 1500 1000 1530 {lab=RLD}
N 1000 1530 1280 1530 {lab=RLD}
N 1280 1530 1820 1530 {lab=RLD}
N 1820 1500 1820 1530 {lab=RLD}
N 2620 1250 2620 1300 {lab=VDD}
N 2620 1360 2620 1388 {lab=PFX}
N 2620 1388 2620 1390 {lab=PFX}
N 2620 1420 2645 1420 {lab=VDD}
N 2645 1250 2645 1420 {lab=VDD}
N 2560 1420 2580 1420 {lab=PFF}
N 2620 1450 2620 1485 {lab=OUT}
N 2620 1485 2620 1520 {lab=OUT}
N 1880 1550 2450 1550 {lab=GATE}
N 2450 1550 2580 1550 {lab=GATE}
N 2620 1550 2645 1550 {lab=VSS}
N 2645 1550 2645 1790 {lab=VSS}
N 2645 1790 2645 2120 {lab=VSS}
N 2620 1580 2620 1720 {lab=IN}
N 2620 1720 2620 1760 {lab=IN}
N 2560 1790 2580 1790 {lab=NFF}
N 2620 1790 2645 1790 {lab=VSS}
N 2620 1820 2620 1850 {lab=NFX}
N 2620 1850 2620 1880 {lab=NFX}
N 2620 1940 2620 2120 {lab=VSS}
N 2620 1485 2770 1485 {lab=OUT}
N 2450 1550 2450 1670 {lab=GATE}
N 2420 1670 2450 1670 {lab=GATE}
N 2380 1250 2380 1640 {lab=VDD}
N 2380 1700 2380 1720 {lab=IN}
N 2380 1720 2620 1720 {lab=IN}
N 2380 1720 2380 1810 {lab=IN}
N 2355 1670 2380 1670 {lab=VSS}
N 2355 1670 2355 2120 {lab=VSS}
N -1500 0 -1500 70 {lab=VDD}
N -1500 100 -1475 100 {lab=VDD}
N -1475 0 -1475 100 {lab=VDD}
N -1560 100 -1540 100 {lab=EN}
N -1500 130 -1500 150 {lab=PB}
N -1260 0 -1260 70 {lab=VDD}
N -1260 100 -1235 100 {lab=VDD}
N -1235 0 -1235 100 {lab=VDD}
N -1320 100 -1300 100 {lab=EN}
N -1260 130 -1260 150 {lab=PT}
N -1020 0 -1020 70 {lab=VDD}
N -1020 100 -995 100 {lab=VDD}
N -995 0 -995 100 {lab=VDD}
N -1080 100 -1060 100 {lab=EN}
N -1020 130 -1020 150 {lab=PF}
N -780 0 -780 70 {lab=VDD}
N -780 100 -755 100 {lab=VDD}
N -755 0 -755 100 {lab=VDD}
N -840 100 -820 100 {lab=EN}
N -780 130 -780 150 {lab=PFF}
N -1500 470 -1500 520 {lab=VSS}
N -1500 440 -1475 440 {lab=VSS}
N -1475 440 -1475 520 {lab=VSS}
N -1560 440 -1540 440 {lab=ENB}
N -1500 390 -1500 410 {lab=IN}
N -1260 470 -1260 520 {lab=VSS}
N -1260 440 -1235 440 {lab=VSS}
N -1235 440 -1235 520 {lab=VSS}
N -1320 440 -1300 440 {lab=ENB}
N -1260 390 -1260 410 {lab=IB}
N -1020 470 -1020 520 {lab=VSS}
N -1020 440 -995 440 {lab=VSS}
N -995 440 -995 520 {lab=VSS}
N -1080 440 -1060 440 {lab=ENB}
N -1020 390 -1020 410 {lab=D}
N -780 470 -780 520 {lab=VSS}
N -780 440 -755 440 {lab=VSS}
N -755 440 -755 520 {lab=VSS}
N -840 440 -820 440 {lab=ENB}
N -780 390 -780 410 {lab=VCAS}
N -1620 520 -1500 520 {lab=VSS}
N -1500 520 -1475 520 {lab=VSS}
N -1475 520 -1260 520 {lab=VSS}
N -1260 520 -1235 520 {lab=VSS}
N -1235 520 -1020 520 {lab=VSS}
N -1020 520 -995 520 {lab=VSS}
N -995 520 -780 520 {lab=VSS}
N -780 520 -755 520 {lab=VSS}
N -1620 520 -1620 870 {lab=VSS}
N -1500 800 -1500 870 {lab=VSS}
N -1500 770 -1475 770 {lab=VSS}
N -1475 770 -1475 870 {lab=VSS}
N -1560 770 -1540 770 {lab=ENB}
N -1500 720 -1500 740 {lab=NF}
N -1260 800 -1260 870 {lab=VSS}
N -1260 770 -1235 770 {lab=VSS}
N -1235 770 -1235 870 {lab=VSS}
N -1320 770 -1300 770 {lab=ENB}
N -1260 720 -1260 740 {lab=NFF}
N -1020 800 -1020 870 {lab=VSS}
N -1020 770 -995 770 {lab=VSS}
N -995 770 -995 870 {lab=VSS}
N -1080 770 -1060 770 {lab=RUNB}
N -1020 720 -1020 740 {lab=GATE}
N -780 800 -780 820 {lab=VREF}
N -780 770 -755 770 {lab=VSS}
N -755 770 -755 870 {lab=VSS}
N -840 770 -820 770 {lab=RUNB}
N -780 720 -780 740 {lab=IN}
N -1750 0 -1500 0 {lab=VDD}
N -1500 0 -1475 0 {lab=VDD}
N -1475 0 -1260 0 {lab=VDD}
N -1260 0 -1235 0 {lab=VDD}
N -1235 0 -1020 0 {lab=VDD}
N -1020 0 -995 0 {lab=VDD}
N -995 0 -780 0 {lab=VDD}
N -780 0 -755 0 {lab=VDD}
N -755 0 380 0 {lab=VDD}
N 380 0 405 0 {lab=VDD}
N 405 0 765 0 {lab=VDD}
N 765 0 1000 0 {lab=VDD}
N -1620 870 -1500 870 {lab=VSS}
N -1500 870 -1475 870 {lab=VSS}
N -1475 870 -1260 870 {lab=VSS}
N -1260 870 -1235 870 {lab=VSS}
N -1235 870 -1020 870 {lab=VSS}
N -1020 870 -995 870 {lab=VSS}
N -995 870 -755 870 {lab=VSS}
N -755 870 -25 870 {lab=VSS}
N -25 870 0 870 {lab=VSS}
N 0 870 380 870 {lab=VSS}
N 380 870 405 870 {lab=VSS}
N 405 870 1375 870 {lab=VSS}
N 1375 870 1400 870 {lab=VSS}
N 1400 870 1640 870 {lab=VSS}
N 1640 870 1880 870 {lab=VSS}
N 1880 870 3020 870 {lab=VSS}
N -1750 1250 -1400 1250 {lab=VDD}
N -1400 1250 -1375 1250 {lab=VDD}
N -1375 1250 -1000 1250 {lab=VDD}
N -1000 1250 -975 1250 {lab=VDD}
N -975 1250 -555 1250 {lab=VDD}
N -555 1250 -320 1250 {lab=VDD}
N -320 1250 -20 1250 {lab=VDD}
N -20 1250 5 1250 {lab=VDD}
N 5 1250 775 1250 {lab=VDD}
N 775 1250 800 1250 {lab=VDD}
N 800 1250 1025 1250 {lab=VDD}
N 1025 1250 1340 1250 {lab=VDD}
N 1340 1250 1365 1250 {lab=VDD}
N 1365 1250 1880 1250 {lab=VDD}
N 1880 1250 1905 1250 {lab=VDD}
N 1905 1250 2380 1250 {lab=VDD}
N 2380 1250 2620 1250 {lab=VDD}
N 2620 1250 2645 1250 {lab=VDD}
N -1750 2120 -1425 2120 {lab=VSS}
N -1425 2120 -1400 2120 {lab=VSS}
N -1400 2120 -1000 2120 {lab=VSS}
N -1000 2120 -975 2120 {lab=VSS}
N -975 2120 -45 2120 {lab=VSS}
N -45 2120 -20 2120 {lab=VSS}
N -20 2120 200 2120 {lab=VSS}
N 200 2120 365 2120 {lab=VSS}
N 365 2120 775 2120 {lab=VSS}
N 775 2120 800 2120 {lab=VSS}
N 800 2120 1880 2120 {lab=VSS}
N 1880 2120 1905 2120 {lab=VSS}
N 1905 2120 2355 2120 {lab=VSS}
N 2355 2120 2620 2120 {lab=VSS}
N 2620 2120 2645 2120 {lab=VSS}
N 2645 2120 3020 2120 {lab=VSS}
N -1750 0 -1750 1250 {lab=VDD}
N 3020 870 3020 2120 {lab=VSS}
T {reference} -60 -120 0 0 0.3 0.3 {}
T {four unit fingers: the tail's mirror ratio 105, half the mismatch of one} 480 90 0 0 0.2 0.2 {}
T {1 M with CFP: corner near 70 kHz} 420 320 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} 720 345 0 0 0.2 0.2 {}
T {2.4 pF: a quiet tail gate, charged while RUN is low} 920 380 0 0 0.2 0.2 {}
T {cascode bias} 1300 -120 0 0 0.3 0.3 {}
T {2 pF behind 1 M: cascode gate noise} 1660 660 0 0 0.2 0.2 {}
T {2 pF behind 1 M: cascode gate noise} 1900 320 0 0 0.2 0.2 {}
T {follower bias} -1500 1130 0 0 0.3 0.3 {}
T {76 k: 0.2 V at 2.7 uA} -960 1270 0 0 0.2 0.2 {}
T {two MPFS fingers: twice the current, faster wake} -900 1440 0 0 0.2 0.2 {}
T {1 M with CFPF: corner near 1.6 MHz} -920 1520 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} -520 1510 0 0 0.2 0.2 {}
T {0.1 pF} -440 1630 0 0 0.2 0.2 {}
T {76 k, as RPFD} 20 1270 0 0 0.2 0.2 {}
T {feeds MNFD at twice the sink current} 80 1440 0 0 0.2 0.2 {}
T {two MNFS fingers} -220 1780 0 0 0.2 0.2 {}
T {61 k: 0.16 V at 2.7 uA} 80 1910 0 0 0.2 0.2 {}
T {1 M with CFNF: corner near 1.6 MHz} 0 1520 0 0 0.2 0.2 {}
T {filter bypass while RUN is low} 400 1510 0 0 0.2 0.2 {}
T {0.1 pF} 220 1750 0 0 0.2 0.2 {}
T {folding and load} 700 1130 0 0 0.3 0.3 {}
T {input pair} 1280 1190 0 0 0.3 0.3 {}
T {1.1 mA, 420 unit fingers} 1440 1340 0 0 0.2 0.2 {}
T {gm/Id 21 at 0.5 mA; minimum L keeps the gate small} 1550 1640 0 0 0.2 0.2 {}
T {matched to MP1} 1020 1640 0 0 0.2 0.2 {}
T {keeps the fold swing off the Cgd of MP1} 1550 1760 0 0 0.2 0.2 {}
T {matched to MPC1} 1020 1760 0 0 0.2 0.2 {}
T {matched to MNC1} 650 1830 0 0 0.2 0.2 {}
T {weak inversion for the most gm at 17 uA} 1920 1830 0 0 0.2 0.2 {}
T {18 k: A near 58, output pole above 1 Grad/s} 1520 1550 0 0 0.2 0.2 {}
T {opens the load while RUN is low; 1 k of the load} 860 1550 0 0 0.2 0.2 {}
T {follower sources} 2280 1130 0 0 0.3 0.3 {}
T {318 k: 30 nA under MNFS, which MNK makes up} 2660 1270 0 0 0.2 0.2 {}
T {source into OUT, one finger of MPFD} 2720 1410 0 0 0.2 0.2 {}
T {common-gate follower, gm/Id 31 at 0.73 uA; wide and short for a low GATE} 2720 1540 0 0 0.2 0.2 {}
T {sink at IN, one finger of MNFD} 2720 1780 0 0 0.2 0.2 {}
T {242 k: MNFS keeps its Vdsat at IN = 0.35 V, slow_cold} 2660 1900 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MPREF l=0.25u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 600 250 0 1 {name=RFP w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 250 2 0 {name=CFP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1350 0 0 {name=MPT l=0.25u w=420u ng=420 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1650 0 0 {name=MP1 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1650 0 1 {name=MP2 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1770 0 0 {name=MPC1 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1770 0 1 {name=MPC2 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1790 0 0 {name=MNC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1790 0 1 {name=MNC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1820 1470 0 1 {name=RL w=0.5e-6 l=34.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1470 0 0 {name=MPRS l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 260 0 0 {name=CCB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 595 0 0 {name=CPC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1550 0 0 {name=MNF l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1670 0 1 {name=MNK l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 1450 0 0 {name=MPFD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1000 1330 0 1 {name=RPFD w=0.5e-6 l=27.83e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -720 1580 0 1 {name=RFPF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -320 1580 2 0 {name=CFPF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1580 2 1 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1420 0 0 {name=MPFS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2620 1330 0 1 {name=RPFS w=0.5e-6 l=117e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 1450 0 0 {name=MPFS2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 1330 0 1 {name=RPFS2 w=0.5e-6 l=27.83e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1730 0 1 {name=MNFD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 1840 0 0 {name=RNFD w=0.5e-6 l=22.26e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 1580 0 1 {name=RFNF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=CFNF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1580 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1790 0 0 {name=MNFS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2620 1910 0 1 {name=RNFS w=0.5e-6 l=89.16e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 770 0 0 {name=MSRV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 770 0 0 {name=MSRG l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 250 2 1 {name=MSB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 440 0 0 {name=MSEI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 440 0 0 {name=MSE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 440 0 0 {name=MSE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 440 0 0 {name=MSE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 770 0 0 {name=MSE5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 770 0 0 {name=MSE6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 100 0 0 {name=MSE7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 100 0 0 {name=MSE8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 100 0 0 {name=MSE9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 0 {name=MSE10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l3 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1080 280 0 1 {name=l4 sig_type=std_logic lab=PT}
C {lab_wire.sym} 480 220 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1960 230 0 1 {name=l7 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} 1560 565 0 0 {name=l8 sig_type=std_logic lab=VPC}
C {lab_wire.sym} -1000 1388 0 0 {name=l12 sig_type=std_logic lab=PFD}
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
C {lab_pin.sym} 860 1790 0 1 {name=l31 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1820 1790 0 0 {name=l32 sig_type=std_logic lab=VCAS}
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
C {lab_pin.sym} -1560 770 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1500 720 0 1 {name=l64 sig_type=std_logic lab=NF}
C {lab_pin.sym} -1320 770 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1260 720 0 1 {name=l66 sig_type=std_logic lab=NFF}
C {lab_pin.sym} -1080 770 0 0 {name=l67 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -1020 720 0 1 {name=l68 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -780 820 0 0 {name=l69 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -840 770 0 0 {name=l70 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -780 720 0 1 {name=l71 sig_type=std_logic lab=IN}
T {tail reference} -1900 2220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 2400 0 0 {name=MNIB l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 2370 0 1 {name=q1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1820 2400 0 0 {name=q2 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1780 2430 0 1 {name=q3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 2400 0 1 {name=q4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 2400 0 0 {name=MNP l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 2370 0 1 {name=q5 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1580 2400 0 0 {name=q6 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1540 2430 0 1 {name=q7 sig_type=std_logic lab=NPM}
C {lab_pin.sym} -1540 2400 0 1 {name=q8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -1380 2500 0 0 {name=RNP w=0.5e-6 l=1.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1380 2470 0 0 {name=q9 sig_type=std_logic lab=NPM}
C {lab_pin.sym} -1380 2530 0 0 {name=q10 sig_type=std_logic lab=NPS}
T {IB diode at 10 uA, moderate inversion} -1900 2460 0 0 0.2 0.2 {}
T {Widlar: eight times MNIB, 10 uA at tt rising to 1.48 times at fast_hot} -1640 2300 0 0 0.2 0.2 {}
T {rhigh and rppd in series set the temperature law} -1340 2570 0 0 0.2 0.2 {}
T {cascode bias, hung from TAIL} -1900 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 2900 0 0 {name=MPCD l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 2930 0 1 {name=q13 sig_type=std_logic lab=CQ}
C {lab_pin.sym} -1820 2900 0 0 {name=q14 sig_type=std_logic lab=CQ}
C {lab_pin.sym} -1780 2870 0 1 {name=q15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -1780 2900 0 1 {name=q16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} -1620 3000 0 0 {name=RB w=0.5e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1620 2970 0 0 {name=q17 sig_type=std_logic lab=CQ}
C {lab_pin.sym} -1620 3030 0 0 {name=q18 sig_type=std_logic lab=VPCG}
T {replica of MPC1 at its current density} -1900 2960 0 0 0.2 0.2 {}
T {80 k: MP1 keeps Vdsat + 50 mV at every corner} -1640 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 2900 0 0 {name=MPCB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 2930 0 1 {name=q19 sig_type=std_logic lab=VCASG}
C {lab_pin.sym} -1320 2900 0 0 {name=q20 sig_type=std_logic lab=PT}
C {lab_pin.sym} -1280 2870 0 1 {name=q21 sig_type=std_logic lab=CS}
C {lab_pin.sym} -1280 2900 0 1 {name=q22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 3080 0 0 {name=MNCB l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 3050 0 1 {name=q23 sig_type=std_logic lab=VCASG}
C {lab_pin.sym} -1120 3080 0 0 {name=q24 sig_type=std_logic lab=VCASG}
C {lab_pin.sym} -1080 3110 0 1 {name=q25 sig_type=std_logic lab=VPCG}
C {lab_pin.sym} -1080 3080 0 1 {name=q26 sig_type=std_logic lab=VSS}
T {one tail finger, 2.5 uA} -1340 2820 0 0 0.2 0.2 {}
T {five times MNC1 density: MNS1 and MNS2 keep Vdsat + 50 mV at fast_hot} -1180 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 3080 0 0 {name=MNSK l=1u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 3050 0 1 {name=q27 sig_type=std_logic lab=VPCG}
C {lab_pin.sym} -820 3080 0 0 {name=q28 sig_type=std_logic lab=IB}
C {lab_pin.sym} -780 3110 0 1 {name=q29 sig_type=std_logic lab=NSK}
C {lab_pin.sym} -780 3080 0 1 {name=q30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -620 3180 0 0 {name=RSK w=0.5e-6 l=1.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -620 3150 0 0 {name=q31 sig_type=std_logic lab=NSK}
C {lab_pin.sym} -620 3210 0 0 {name=q32 sig_type=std_logic lab=NSQ}
C {sg13g2_pr/rppd.sym} -620 3320 0 0 {name=RSKQ w=0.5e-6 l=9.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -620 3290 0 0 {name=q33 sig_type=std_logic lab=NSQ}
C {lab_pin.sym} -620 3350 0 0 {name=q34 sig_type=std_logic lab=VSS}
T {half of MNP: the sink of both bias branches} -880 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 2900 0 0 {name=RFCAS w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 2870 0 0 {name=q35 sig_type=std_logic lab=VCASG}
C {lab_pin.sym} -400 2930 0 0 {name=q36 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 2900 0 0 {name=MSBC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 2870 0 1 {name=q37 sig_type=std_logic lab=VCASG}
C {lab_pin.sym} -270 2900 0 0 {name=q38 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -230 2930 0 1 {name=q39 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -230 2900 0 1 {name=q40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -60 2900 0 0 {name=RFPC w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 2870 0 0 {name=q41 sig_type=std_logic lab=VPCG}
C {lab_pin.sym} -60 2930 0 0 {name=q42 sig_type=std_logic lab=VPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 2900 0 0 {name=MSBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 2870 0 1 {name=q43 sig_type=std_logic lab=VPCG}
C {lab_pin.sym} 70 2900 0 0 {name=q44 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 110 2930 0 1 {name=q45 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 110 2900 0 1 {name=q46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2900 0 0 {name=MSEPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2870 0 1 {name=q47 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 240 2900 0 0 {name=q48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 2930 0 1 {name=q49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2900 0 1 {name=q50 sig_type=std_logic lab=VSS}
T {1 M with CCB and CPC: cascode gates filtered, bypassed while RUN is low} -440 2800 0 0 0.2 0.2 {}
T {VPC to VSS in power-down} 240 2980 0 0 0.2 0.2 {}
T {fold branch sources} -1900 3300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 3500 0 0 {name=MP3 l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 3530 0 1 {name=q51 sig_type=std_logic lab=D}
C {lab_pin.sym} -1820 3500 0 0 {name=q52 sig_type=std_logic lab=PLF}
C {lab_pin.sym} -1780 3470 0 1 {name=q53 sig_type=std_logic lab=RD3}
C {lab_pin.sym} -1780 3500 0 1 {name=q54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -1780 3380 0 0 {name=RD3 w=0.5e-6 l=9.072e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1780 3350 0 0 {name=q55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1780 3410 0 0 {name=q56 sig_type=std_logic lab=RD3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 3500 0 0 {name=MP4 l=0.5u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1540 3530 0 1 {name=q57 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -1580 3500 0 0 {name=q58 sig_type=std_logic lab=PLF}
C {lab_pin.sym} -1540 3470 0 1 {name=q59 sig_type=std_logic lab=RD4}
C {lab_pin.sym} -1540 3500 0 1 {name=q60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -1540 3380 0 0 {name=RD4 w=0.5e-6 l=5.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1540 3350 0 0 {name=q61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1540 3410 0 0 {name=q62 sig_type=std_logic lab=RD4}
T {five fingers of MP4, 22 uA} -1900 3560 0 0 0.2 0.2 {}
T {48 uA with 0.13 V of degeneration: RL returns 21 uA of it to D, which sits one Vgs of MNS2 up} -1640 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 3500 0 0 {name=MPLD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 3530 0 1 {name=q63 sig_type=std_logic lab=PL}
C {lab_pin.sym} -1320 3500 0 0 {name=q64 sig_type=std_logic lab=PL}
C {lab_pin.sym} -1280 3470 0 1 {name=q65 sig_type=std_logic lab=RDL}
C {lab_pin.sym} -1280 3500 0 1 {name=q66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -1280 3380 0 0 {name=RDL w=0.5e-6 l=22.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1280 3350 0 0 {name=q67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1280 3410 0 0 {name=q68 sig_type=std_logic lab=RDL}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 3680 0 0 {name=MNL l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1040 3650 0 1 {name=q69 sig_type=std_logic lab=PL}
C {lab_pin.sym} -1080 3680 0 0 {name=q70 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1040 3710 0 1 {name=q71 sig_type=std_logic lab=NLM}
C {lab_pin.sym} -1040 3680 0 1 {name=q72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -880 3780 0 0 {name=RNL w=0.5e-6 l=1.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -880 3750 0 0 {name=q73 sig_type=std_logic lab=NLM}
C {lab_pin.sym} -880 3810 0 0 {name=q74 sig_type=std_logic lab=NLS}
T {diode at 10 uA from a copy of MNP} -1340 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 3500 0 0 {name=RFPL w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 3470 0 0 {name=q77 sig_type=std_logic lab=PL}
C {lab_pin.sym} -600 3530 0 0 {name=q78 sig_type=std_logic lab=PLF}
C {sg13g2_pr/cap_cmim.sym} -440 3560 0 0 {name=CFPL model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -440 3530 0 0 {name=q79 sig_type=std_logic lab=PLF}
C {lab_pin.sym} -440 3590 0 0 {name=q80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 3500 0 0 {name=MSBL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 3530 0 1 {name=q81 sig_type=std_logic lab=PL}
C {lab_pin.sym} -270 3500 0 0 {name=q82 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -230 3470 0 1 {name=q83 sig_type=std_logic lab=PLF}
C {lab_pin.sym} -230 3500 0 1 {name=q84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 3500 0 0 {name=MSEL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 3530 0 1 {name=q85 sig_type=std_logic lab=PL}
C {lab_pin.sym} -80 3500 0 0 {name=q86 sig_type=std_logic lab=EN}
C {lab_pin.sym} -40 3470 0 1 {name=q87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 3500 0 1 {name=q88 sig_type=std_logic lab=VDD}
T {1 M and 2 pF, bypassed while RUN is low} -640 3400 0 0 0.2 0.2 {}
T {fold sinks and current reuse} -1900 3900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 4100 0 0 {name=MNS1 l=0.2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 4070 0 1 {name=q89 sig_type=std_logic lab=F1}
C {lab_pin.sym} -1820 4100 0 0 {name=q90 sig_type=std_logic lab=G1}
C {lab_pin.sym} -1780 4130 0 1 {name=q91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 4100 0 1 {name=q92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 4100 0 0 {name=MNS2 l=0.2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 4070 0 1 {name=q93 sig_type=std_logic lab=F2}
C {lab_pin.sym} -1580 4100 0 0 {name=q94 sig_type=std_logic lab=D}
C {lab_pin.sym} -1540 4130 0 1 {name=q95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1540 4100 0 1 {name=q96 sig_type=std_logic lab=VSS}
T {MNS1 sinks the fold and, AC-coupled to IN, adds its gm to the pair} -1900 4180 0 0 0.2 0.2 {}
T {MNS2 and MNC2 close the diode loop that sets both sinks at DC} -1900 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1300 4100 0 0 {name=CC model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1300 4070 0 0 {name=q97 sig_type=std_logic lab=INSENSE}
C {lab_pin.sym} -1300 4130 0 0 {name=q98 sig_type=std_logic lab=G1}
T {3.5 pF, top plate on IN: eight times the gate of MNS1} -1340 4010 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1100 4100 0 0 {name=RBG w=0.5e-6 l=1700e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 4070 0 0 {name=q99 sig_type=std_logic lab=D}
C {lab_pin.sym} -1100 4130 0 0 {name=q100 sig_type=std_logic lab=G1}
T {5 M: the DC of MNS1 follows the diode loop below 10 kHz} -1140 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 4100 0 0 {name=MSGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 4070 0 1 {name=q101 sig_type=std_logic lab=D}
C {lab_pin.sym} -920 4100 0 0 {name=q102 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -880 4130 0 1 {name=q103 sig_type=std_logic lab=G1}
C {lab_pin.sym} -880 4100 0 1 {name=q104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 4100 0 0 {name=MSGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 4130 0 1 {name=q105 sig_type=std_logic lab=G1}
C {lab_pin.sym} -720 4100 0 0 {name=q106 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -680 4070 0 1 {name=q107 sig_type=std_logic lab=D}
C {lab_pin.sym} -680 4100 0 1 {name=q108 sig_type=std_logic lab=VDD}
T {G1 reset to D while RUN is low} -940 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 4100 0 0 {name=MNWB l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 4070 0 1 {name=q109 sig_type=std_logic lab=WBC}
C {lab_pin.sym} -420 4100 0 0 {name=q110 sig_type=std_logic lab=IB}
C {lab_pin.sym} -380 4130 0 1 {name=q111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 4100 0 1 {name=q112 sig_type=std_logic lab=VSS}
T {follower bias, one finger of MNIB} -440 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1380 2640 0 0 {name=RNQ w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1380 2610 0 0 {name=q1 sig_type=std_logic lab=NPS}
C {lab_pin.sym} -1380 2670 0 0 {name=q2 sig_type=std_logic lab=NPQ}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2780 0 0 {name=MSEP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 2750 0 1 {name=q3 sig_type=std_logic lab=NPQ}
C {lab_pin.sym} -1420 2780 0 0 {name=q4 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1380 2810 0 1 {name=q5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 2780 0 1 {name=q6 sig_type=std_logic lab=VSS}
T {power-down: opens the Widlar, whose 160 um leak 1.8 uA at fast_hot} -1340 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -880 3920 0 0 {name=RNLQ w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -880 3890 0 0 {name=q7 sig_type=std_logic lab=NLS}
C {lab_pin.sym} -880 3950 0 0 {name=q8 sig_type=std_logic lab=NLQ}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 4060 0 0 {name=MSELW l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 4030 0 1 {name=q9 sig_type=std_logic lab=NLQ}
C {lab_pin.sym} -920 4060 0 0 {name=q10 sig_type=std_logic lab=EN}
C {lab_pin.sym} -880 4090 0 1 {name=q11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 4060 0 1 {name=q12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 70 0 1 {name=q320 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1340 1320 0 1 {name=q321 sig_type=std_logic lab=TS}
C {sg13g2_pr/rppd.sym} 3300 100 0 0 {name=RTS w=20e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 70 0 0 {name=q300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 130 0 0 {name=q301 sig_type=std_logic lab=TS}
T {63 ohm: 60 mV at 1 mA, so MPT adds little noise} 3320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3560 100 0 0 {name=RPS w=0.5e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 70 0 0 {name=q302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3560 130 0 0 {name=q303 sig_type=std_logic lab=PS}
T {105 times RTS for MPREF} 3580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3820 100 0 0 {name=RCS w=0.5e-6 l=23.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3820 70 0 0 {name=q304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 130 0 0 {name=q305 sig_type=std_logic lab=CS}
T {twice RPS for MPCB at half its current} 3840 150 0 0 0.2 0.2 {}
T {tail degeneration} 3280 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 500 0 0 {name=MNWC l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 470 0 1 {name=q310 sig_type=std_logic lab=PF}
C {lab_pin.sym} 3300 500 0 0 {name=q311 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3340 530 0 1 {name=q312 sig_type=std_logic lab=WBC}
C {lab_pin.sym} 3340 500 0 1 {name=q313 sig_type=std_logic lab=VSS}
T {cascode: MNWB sees a fixed drain, so the follower current does not follow VDD} 3380 560 0 0 0.2 0.2 {}
