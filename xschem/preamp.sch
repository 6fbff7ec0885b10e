v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 100 -30 {lab=IB}
N 20 30 100 30 {lab=NBS}
N 20 0 100 0 {lab=VSS}
N 0 170 0 140 {lab=NBS}
N 0 230 0 260 {lab=VSS}
N 20 370 100 370 {lab=PB}
N 20 430 100 430 {lab=NPS}
N 20 400 100 400 {lab=VSS}
N 0 570 0 540 {lab=NPS}
N 0 630 0 660 {lab=VSS}
N 20 770 100 770 {lab=VDD}
N 20 830 100 830 {lab=PB}
N 20 800 100 800 {lab=VDD}
N 0 970 0 940 {lab=PB}
N 0 1030 0 1060 {lab=PT}
N 0 1170 0 1140 {lab=PT}
N 0 1230 0 1260 {lab=VDD}
N 620 -30 700 -30 {lab=VDD}
N 620 30 700 30 {lab=TAIL}
N 620 0 700 0 {lab=VDD}
N 620 170 700 170 {lab=TAIL}
N 620 230 700 230 {lab=X1}
N 620 200 700 200 {lab=TAIL}
N 620 370 700 370 {lab=TAIL}
N 620 430 700 430 {lab=X2}
N 620 400 700 400 {lab=TAIL}
N 620 570 700 570 {lab=X1}
N 620 630 700 630 {lab=F1}
N 620 600 700 600 {lab=TAIL}
N 620 770 700 770 {lab=X2}
N 620 830 700 830 {lab=F2}
N 620 800 700 800 {lab=TAIL}
N 1220 -30 1300 -30 {lab=VDD}
N 1220 30 1300 30 {lab=D}
N 1220 0 1300 0 {lab=VDD}
N 1220 170 1300 170 {lab=VDD}
N 1220 230 1300 230 {lab=GATE}
N 1220 200 1300 200 {lab=VDD}
N 1220 370 1300 370 {lab=GATE}
N 1220 430 1300 430 {lab=F1}
N 1220 400 1300 400 {lab=VSS}
N 1220 570 1300 570 {lab=D}
N 1220 630 1300 630 {lab=F2}
N 1220 600 1300 600 {lab=VSS}
N 1220 770 1300 770 {lab=F1}
N 1220 830 1300 830 {lab=S1}
N 1220 800 1300 800 {lab=VSS}
N 1200 970 1200 940 {lab=S1}
N 1200 1030 1200 1060 {lab=VSS}
N 1220 1170 1300 1170 {lab=F2}
N 1220 1230 1300 1230 {lab=S2}
N 1220 1200 1300 1200 {lab=VSS}
N 1200 1370 1200 1340 {lab=S2}
N 1200 1430 1200 1460 {lab=VSS}
N 1200 1570 1200 1540 {lab=GATE}
N 1200 1630 1200 1660 {lab=RLD}
N 1220 1770 1300 1770 {lab=D}
N 1220 1830 1300 1830 {lab=RLD}
N 1220 1800 1300 1800 {lab=VDD}
N 1820 -30 1900 -30 {lab=VDD}
N 1820 30 1900 30 {lab=VCAS}
N 1820 0 1900 0 {lab=VDD}
N 1820 170 1900 170 {lab=VCAS}
N 1820 230 1900 230 {lab=CB1}
N 1820 200 1900 200 {lab=VSS}
N 1800 370 1800 340 {lab=CB1}
N 1800 430 1800 460 {lab=VPC}
N 1800 570 1800 540 {lab=VPC}
N 1800 630 1800 660 {lab=VSS}
N 1800 770 1800 740 {lab=VCAS}
N 1800 830 1800 860 {lab=VSS}
N 1800 970 1800 940 {lab=VPC}
N 1800 1030 1800 1060 {lab=VSS}
N 1820 1170 1900 1170 {lab=OUT}
N 1820 1230 1900 1230 {lab=IN}
N 1820 1200 1900 1200 {lab=VSS}
N 1820 1370 1900 1370 {lab=VDD}
N 1820 1430 1900 1430 {lab=IN}
N 1820 1400 1900 1400 {lab=VSS}
N 2420 -30 2500 -30 {lab=VDD}
N 2420 30 2500 30 {lab=WA}
N 2420 0 2500 0 {lab=VDD}
N 2420 170 2500 170 {lab=WA}
N 2420 230 2500 230 {lab=VSS}
N 2420 200 2500 200 {lab=VSS}
N 2420 370 2500 370 {lab=PF}
N 2420 430 2500 430 {lab=WBS}
N 2420 400 2500 400 {lab=VSS}
N 2400 570 2400 540 {lab=WBS}
N 2400 630 2400 660 {lab=VSS}
N 2420 770 2500 770 {lab=PFD}
N 2420 830 2500 830 {lab=PF}
N 2420 800 2500 800 {lab=VDD}
N 2400 970 2400 940 {lab=VDD}
N 2400 1030 2400 1060 {lab=PFD}
N 2400 1170 2400 1140 {lab=PF}
N 2400 1230 2400 1260 {lab=PFF}
N 2400 1370 2400 1340 {lab=PFF}
N 2400 1430 2400 1460 {lab=VDD}
N 2420 1570 2500 1570 {lab=PFF}
N 2420 1630 2500 1630 {lab=PF}
N 2420 1600 2500 1600 {lab=VDD}
N 3020 -30 3100 -30 {lab=PFX}
N 3020 30 3100 30 {lab=OUT}
N 3020 0 3100 0 {lab=VDD}
N 3000 170 3000 140 {lab=VDD}
N 3000 230 3000 260 {lab=PFX}
N 3020 370 3100 370 {lab=PFX2}
N 3020 430 3100 430 {lab=NF}
N 3020 400 3100 400 {lab=VDD}
N 3000 570 3000 540 {lab=VDD}
N 3000 630 3000 660 {lab=PFX2}
N 3020 770 3100 770 {lab=NF}
N 3020 830 3100 830 {lab=NFD}
N 3020 800 3100 800 {lab=VSS}
N 3000 970 3000 940 {lab=NFD}
N 3000 1030 3000 1060 {lab=VSS}
N 3000 1170 3000 1140 {lab=NF}
N 3000 1230 3000 1260 {lab=NFF}
N 3000 1370 3000 1340 {lab=NFF}
N 3000 1430 3000 1460 {lab=VSS}
N 3020 1570 3100 1570 {lab=NF}
N 3020 1630 3100 1630 {lab=NFF}
N 3020 1600 3100 1600 {lab=VSS}
N 3020 1770 3100 1770 {lab=IN}
N 3020 1830 3100 1830 {lab=NFX}
N 3020 1800 3100 1800 {lab=VSS}
N 3000 1970 3000 1940 {lab=NFX}
N 3000 2030 3000 2060 {lab=VSS}
N 3620 -30 3700 -30 {lab=IN}
N 3620 30 3700 30 {lab=VREF}
N 3620 0 3700 0 {lab=VSS}
N 3620 170 3700 170 {lab=GATE}
N 3620 230 3700 230 {lab=VSS}
N 3620 200 3700 200 {lab=VSS}
N 3620 370 3700 370 {lab=PT}
N 3620 430 3700 430 {lab=PB}
N 3620 400 3700 400 {lab=VDD}
N 3620 570 3700 570 {lab=IN}
N 3620 630 3700 630 {lab=VSS}
N 3620 600 3700 600 {lab=VSS}
N 3620 770 3700 770 {lab=IB}
N 3620 830 3700 830 {lab=VSS}
N 3620 800 3700 800 {lab=VSS}
N 3620 970 3700 970 {lab=D}
N 3620 1030 3700 1030 {lab=VSS}
N 3620 1000 3700 1000 {lab=VSS}
N 3620 1170 3700 1170 {lab=VCAS}
N 3620 1230 3700 1230 {lab=VSS}
N 3620 1200 3700 1200 {lab=VSS}
N 3620 1370 3700 1370 {lab=WA}
N 3620 1430 3700 1430 {lab=VSS}
N 3620 1400 3700 1400 {lab=VSS}
N 3620 1570 3700 1570 {lab=NF}
N 3620 1630 3700 1630 {lab=VSS}
N 3620 1600 3700 1600 {lab=VSS}
N 3620 1770 3700 1770 {lab=NFF}
N 3620 1830 3700 1830 {lab=VSS}
N 3620 1800 3700 1800 {lab=VSS}
N 4220 -30 4300 -30 {lab=VDD}
N 4220 30 4300 30 {lab=PB}
N 4220 0 4300 0 {lab=VDD}
N 4220 170 4300 170 {lab=VDD}
N 4220 230 4300 230 {lab=PT}
N 4220 200 4300 200 {lab=VDD}
N 4220 370 4300 370 {lab=VDD}
N 4220 430 4300 430 {lab=PF}
N 4220 400 4300 400 {lab=VDD}
N 4220 570 4300 570 {lab=VDD}
N 4220 630 4300 630 {lab=PFF}
N 4220 600 4300 600 {lab=VDD}
T {regulated current follower} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=INSENSE}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=VREF}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=IB}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=EN}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=ENB}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=RUN}
C {ipin.sym} -600 20 0 0 {name=p9 lab=RUNB}
C {iopin.sym} -600 60 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 100 0 0 {name=p11 lab=VSS}

T {reference} -50 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 100 30 0 1 {name=l3 lab=NBS}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=VSS}
T {IB diode, long L to match MNP} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RIB w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 140 0 1 {name=l5 lab=NBS}
C {lab_pin.sym} 0 260 0 1 {name=l6 lab=VSS}
T {20 k, 0.2 V of degeneration} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l7 lab=PB}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 100 430 0 1 {name=l9 lab=NPS}
C {lab_pin.sym} 100 400 0 1 {name=l10 lab=VSS}
T {quarter of MNIB, 2.5 uA} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RNP w=0.5e-6 l=155.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 540 0 1 {name=l11 lab=NPS}
C {lab_pin.sym} 0 660 0 1 {name=l12 lab=VSS}
T {80 k, four times RIB} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPREF l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 100 830 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 100 800 0 1 {name=l16 lab=VDD}
T {unit finger of every PMOS source} 230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RFP w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 940 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 0 1060 0 1 {name=l18 lab=PT}
T {1 M with CFP: corner near 0.8 MHz} 230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CFP model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1140 0 1 {name=l19 lab=PT}
C {lab_pin.sym} 0 1260 0 1 {name=l20 lab=VDD}
T {0.2 pF, small enough to settle before RUN} 230 1190 0 0 0.2 0.2 {}

T {input pair} 550 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPT l=0.25u w=420u ng=420 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=PT}
C {lab_pin.sym} 700 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 700 0 0 1 {name=l24 lab=VDD}
T {1.0 mA, 420 fingers of MPREF} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=INSENSE}
C {lab_pin.sym} 700 230 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 700 200 0 1 {name=l28 lab=TAIL}
T {gm/Id 21 at 0.5 mA; minimum L keeps the gate small} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP2 l=0.13u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 700 430 0 1 {name=l31 lab=X2}
C {lab_pin.sym} 700 400 0 1 {name=l32 lab=TAIL}
T {matched to MP1} 830 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPC1 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 580 600 0 0 {name=l34 lab=VPC}
C {lab_pin.sym} 700 630 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 700 600 0 1 {name=l36 lab=TAIL}
T {keeps the fold swing off the Cgd of MP1} 830 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPC2 l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l37 lab=X2}
C {lab_pin.sym} 580 800 0 0 {name=l38 lab=VPC}
C {lab_pin.sym} 700 830 0 1 {name=l39 lab=F2}
C {lab_pin.sym} 700 800 0 1 {name=l40 lab=TAIL}
T {matched to MPC1} 830 790 0 0 0.2 0.2 {}

T {folding and load} 1150 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.25u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=PT}
C {lab_pin.sym} 1300 30 0 1 {name=l49 lab=D}
C {lab_pin.sym} 1300 0 0 1 {name=l50 lab=VDD}
T {36 uA cascode branch: MNC1 keeps the signal against the sinks} 1430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP4 l=0.25u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=PT}
C {lab_pin.sym} 1300 230 0 1 {name=l53 lab=GATE}
C {lab_pin.sym} 1300 200 0 1 {name=l54 lab=VDD}
T {matched to MP3} 1430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l55 lab=GATE}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=VCAS}
C {lab_pin.sym} 1300 430 0 1 {name=l57 lab=F1}
C {lab_pin.sym} 1300 400 0 1 {name=l58 lab=VSS}
T {weak inversion for the most gm at 17 uA} 1430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l59 lab=D}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=VCAS}
C {lab_pin.sym} 1300 630 0 1 {name=l61 lab=F2}
C {lab_pin.sym} 1300 600 0 1 {name=l62 lab=VSS}
T {matched to MNC1} 1430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNS1 l=1u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l63 lab=F1}
C {lab_pin.sym} 1180 800 0 0 {name=l64 lab=D}
C {lab_pin.sym} 1300 830 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 1300 800 0 1 {name=l66 lab=VSS}
T {0.52 mA at gm/Id 9, degenerated for low noise} 1430 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RS1 w=5e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 940 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 1200 1060 0 1 {name=l68 lab=VSS}
T {300 ohm, 0.15 V} 1430 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNS2 l=1u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l69 lab=F2}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 lab=D}
C {lab_pin.sym} 1300 1230 0 1 {name=l71 lab=S2}
C {lab_pin.sym} 1300 1200 0 1 {name=l72 lab=VSS}
T {matched to MNS1; MNC2 closes its diode loop} 1430 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RS2 w=5e-6 l=5.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1340 0 1 {name=l73 lab=S2}
C {lab_pin.sym} 1200 1460 0 1 {name=l74 lab=VSS}
T {matched to RS1} 1430 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RL w=0.5e-6 l=34.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1540 0 1 {name=l75 lab=GATE}
C {lab_pin.sym} 1200 1660 0 1 {name=l76 lab=RLD}
T {18 k: A near 58, output pole above 1 Grad/s} 1430 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPRS l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l77 lab=D}
C {lab_pin.sym} 1180 1800 0 0 {name=l78 lab=RUNB}
C {lab_pin.sym} 1300 1830 0 1 {name=l79 lab=RLD}
C {lab_pin.sym} 1300 1800 0 1 {name=l80 lab=VDD}
T {opens the load while RUN is low; 1 k of the load} 1430 1790 0 0 0.2 0.2 {}

T {cascode bias and follower} 1750 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPCB l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l86 lab=PT}
C {lab_pin.sym} 1900 30 0 1 {name=l87 lab=VCAS}
C {lab_pin.sym} 1900 0 0 1 {name=l88 lab=VDD}
T {5 uA, two fingers of MPREF} 2030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNCB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l89 lab=VCAS}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=VCAS}
C {lab_pin.sym} 1900 230 0 1 {name=l91 lab=CB1}
C {lab_pin.sym} 1900 200 0 1 {name=l92 lab=VSS}
T {copy of MNC1 near its current density} 2030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RCB1 w=0.5e-6 l=114.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 340 0 1 {name=l93 lab=CB1}
C {lab_pin.sym} 1800 460 0 1 {name=l94 lab=VPC}
T {59 k: F1 and F2 near 0.43 V} 2030 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RCB2 w=0.5e-6 l=60.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 540 0 1 {name=l95 lab=VPC}
C {lab_pin.sym} 1800 660 0 1 {name=l96 lab=VSS}
T {31 k: VPC at 0.15 V} 2030 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CCB model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 740 0 1 {name=l97 lab=VCAS}
C {lab_pin.sym} 1800 860 0 1 {name=l98 lab=VSS}
T {1 pF: cascode gate noise} 2030 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CPC model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 940 0 1 {name=l99 lab=VPC}
C {lab_pin.sym} 1800 1060 0 1 {name=l100 lab=VSS}
T {1 pF: cascode gate noise} 2030 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 1780 1200 0 0 {name=l102 lab=GATE}
C {lab_pin.sym} 1900 1230 0 1 {name=l103 lab=IN}
C {lab_pin.sym} 1900 1200 0 1 {name=l104 lab=VSS}
T {common-gate follower, gm/Id 27 at 0.5 uA} 2030 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNK l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l226 lab=GATE}
C {lab_pin.sym} 1900 1430 0 1 {name=l227 lab=IN}
C {lab_pin.sym} 1900 1400 0 1 {name=l228 lab=VSS}
T {overload catcher: off at rest, feeds IN from VDD when GATE flies up} 2030 1390 0 0 0.2 0.2 {}

T {follower bias} 2350 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPA l=0.25u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l110 lab=PT}
C {lab_pin.sym} 2500 30 0 1 {name=l111 lab=WA}
C {lab_pin.sym} 2500 0 0 1 {name=l112 lab=VDD}
T {1.8 uA into the Widlar diode} 2630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNWA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 170 0 1 {name=l113 lab=WA}
C {lab_pin.sym} 2380 200 0 0 {name=l114 lab=WA}
C {lab_pin.sym} 2500 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2500 200 0 1 {name=l116 lab=VSS}
T {weak inversion} 2630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNWB l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l117 lab=PF}
C {lab_pin.sym} 2380 400 0 0 {name=l118 lab=WA}
C {lab_pin.sym} 2500 430 0 1 {name=l119 lab=WBS}
C {lab_pin.sym} 2500 400 0 1 {name=l120 lab=VSS}
T {four times MNWA} 2630 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 600 0 0 {name=RW w=0.5e-6 l=8.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 540 0 1 {name=l121 lab=WBS}
C {lab_pin.sym} 2400 660 0 1 {name=l122 lab=VSS}
T {24 k rhigh: 1.8 uA, rising faster than T} 2630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPFD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l123 lab=PFD}
C {lab_pin.sym} 2380 800 0 0 {name=l124 lab=PF}
C {lab_pin.sym} 2500 830 0 1 {name=l125 lab=PF}
C {lab_pin.sym} 2500 800 0 1 {name=l126 lab=VDD}
T {two MPFS fingers: twice the current, faster wake} 2630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1000 0 0 {name=RPFD w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 940 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2400 1060 0 1 {name=l128 lab=PFD}
T {110 k: the same 0.2 V at twice the current} 2630 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1200 0 0 {name=RFPF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1140 0 1 {name=l129 lab=PF}
C {lab_pin.sym} 2400 1260 0 1 {name=l130 lab=PFF}
T {1 M with CFPF: corner near 1.6 MHz} 2630 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=CFPF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1340 0 1 {name=l131 lab=PFF}
C {lab_pin.sym} 2400 1460 0 1 {name=l132 lab=VDD}
T {0.1 pF} 2630 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 1 {name=l133 lab=PFF}
C {lab_pin.sym} 2380 1600 0 0 {name=l134 lab=RUN}
C {lab_pin.sym} 2500 1630 0 1 {name=l135 lab=PF}
C {lab_pin.sym} 2500 1600 0 1 {name=l136 lab=VDD}
T {filter bypass while RUN is low} 2630 1590 0 0 0.2 0.2 {}

T {follower sources} 2950 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPFS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l137 lab=PFX}
C {lab_pin.sym} 2980 0 0 0 {name=l138 lab=PFF}
C {lab_pin.sym} 3100 30 0 1 {name=l139 lab=OUT}
C {lab_pin.sym} 3100 0 0 1 {name=l140 lab=VDD}
T {source into OUT, one finger of MPFD} 3230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 200 0 0 {name=RPFS w=0.5e-6 l=156e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 140 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3000 260 0 1 {name=l142 lab=PFX}
T {420 k: 25 nA under MNFS, which MNK makes up} 3230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPFS2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 370 0 1 {name=l143 lab=PFX2}
C {lab_pin.sym} 2980 400 0 0 {name=l144 lab=PF}
C {lab_pin.sym} 3100 430 0 1 {name=l145 lab=NF}
C {lab_pin.sym} 3100 400 0 1 {name=l146 lab=VDD}
T {feeds MNFD at twice the sink current} 3230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 600 0 0 {name=RPFS2 w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 540 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3000 660 0 1 {name=l148 lab=PFX2}
T {110 k, as RPFD} 3230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNFD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 770 0 1 {name=l149 lab=NF}
C {lab_pin.sym} 2980 800 0 0 {name=l150 lab=NF}
C {lab_pin.sym} 3100 830 0 1 {name=l151 lab=NFD}
C {lab_pin.sym} 3100 800 0 1 {name=l152 lab=VSS}
T {two MNFS fingers} 3230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 1000 0 0 {name=RNFD w=0.5e-6 l=37.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 940 0 1 {name=l153 lab=NFD}
C {lab_pin.sym} 3000 1060 0 1 {name=l154 lab=VSS}
T {110 k, as RPFD} 3230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 1200 0 0 {name=RFNF w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1140 0 1 {name=l155 lab=NF}
C {lab_pin.sym} 3000 1260 0 1 {name=l156 lab=NFF}
T {1 M with CFNF: corner near 1.6 MHz} 3230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1400 0 0 {name=CFNF model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1340 0 1 {name=l157 lab=NFF}
C {lab_pin.sym} 3000 1460 0 1 {name=l158 lab=VSS}
T {0.1 pF} 3230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1570 0 1 {name=l159 lab=NF}
C {lab_pin.sym} 2980 1600 0 0 {name=l160 lab=RUNB}
C {lab_pin.sym} 3100 1630 0 1 {name=l161 lab=NFF}
C {lab_pin.sym} 3100 1600 0 1 {name=l162 lab=VSS}
T {filter bypass while RUN is low} 3230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=MNFS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1770 0 1 {name=l163 lab=IN}
C {lab_pin.sym} 2980 1800 0 0 {name=l164 lab=NFF}
C {lab_pin.sym} 3100 1830 0 1 {name=l165 lab=NFX}
C {lab_pin.sym} 3100 1800 0 1 {name=l166 lab=VSS}
T {sink at IN, one finger of MNFD} 3230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 2000 0 0 {name=RNFS w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1940 0 1 {name=l167 lab=NFX}
C {lab_pin.sym} 3000 2060 0 1 {name=l168 lab=VSS}
T {400 k: leaves 0.2 V for MNFS at IN = 0.4 V} 3230 1990 0 0 0.2 0.2 {}

T {RUN and power-down switches} 3550 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MSRV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l169 lab=IN}
C {lab_pin.sym} 3580 0 0 0 {name=l170 lab=RUNB}
C {lab_pin.sym} 3700 30 0 1 {name=l171 lab=VREF}
C {lab_pin.sym} 3700 0 0 1 {name=l172 lab=VSS}
T {ties IN to VREF while RUN is low} 3830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MSRG l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 170 0 1 {name=l173 lab=GATE}
C {lab_pin.sym} 3580 200 0 0 {name=l174 lab=RUNB}
C {lab_pin.sym} 3700 230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 3700 200 0 1 {name=l176 lab=VSS}
T {follower off while RUN is low; wide because MP1's current lands here} 3830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 370 0 1 {name=l177 lab=PT}
C {lab_pin.sym} 3580 400 0 0 {name=l178 lab=RUN}
C {lab_pin.sym} 3700 430 0 1 {name=l179 lab=PB}
C {lab_pin.sym} 3700 400 0 1 {name=l180 lab=VDD}
T {filter bypass while RUN is low} 3830 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MSEI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 570 0 1 {name=l181 lab=IN}
C {lab_pin.sym} 3580 600 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 3700 630 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3700 600 0 1 {name=l184 lab=VSS}
T {IN to VSS in power-down} 3830 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MSE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 770 0 1 {name=l185 lab=IB}
C {lab_pin.sym} 3580 800 0 0 {name=l186 lab=ENB}
C {lab_pin.sym} 3700 830 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3700 800 0 1 {name=l188 lab=VSS}
T {bias gate to its off rail} 3830 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MSE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 970 0 1 {name=l189 lab=D}
C {lab_pin.sym} 3580 1000 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 3700 1030 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3700 1000 0 1 {name=l192 lab=VSS}
T {bias gate to its off rail} 3830 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MSE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1170 0 1 {name=l193 lab=VCAS}
C {lab_pin.sym} 3580 1200 0 0 {name=l194 lab=ENB}
C {lab_pin.sym} 3700 1230 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3700 1200 0 1 {name=l196 lab=VSS}
T {bias gate to its off rail} 3830 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=MSE4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1370 0 1 {name=l197 lab=WA}
C {lab_pin.sym} 3580 1400 0 0 {name=l198 lab=ENB}
C {lab_pin.sym} 3700 1430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3700 1400 0 1 {name=l200 lab=VSS}
T {bias gate to its off rail} 3830 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1600 0 0 {name=MSE5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1570 0 1 {name=l201 lab=NF}
C {lab_pin.sym} 3580 1600 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} 3700 1630 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3700 1600 0 1 {name=l204 lab=VSS}
T {bias gate to its off rail} 3830 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=MSE6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1770 0 1 {name=l205 lab=NFF}
C {lab_pin.sym} 3580 1800 0 0 {name=l206 lab=ENB}
C {lab_pin.sym} 3700 1830 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3700 1800 0 1 {name=l208 lab=VSS}
T {bias gate to its off rail} 3830 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MSE7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 4300 30 0 1 {name=l211 lab=PB}
C {lab_pin.sym} 4300 0 0 1 {name=l212 lab=VDD}
T {bias gate to its off rail} 4430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MSE8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 170 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 4180 200 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 4300 230 0 1 {name=l215 lab=PT}
C {lab_pin.sym} 4300 200 0 1 {name=l216 lab=VDD}
T {bias gate to its off rail} 4430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MSE9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 370 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 4180 400 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 4300 430 0 1 {name=l219 lab=PF}
C {lab_pin.sym} 4300 400 0 1 {name=l220 lab=VDD}
T {bias gate to its off rail} 4430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MSE10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 570 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 4180 600 0 0 {name=l222 lab=EN}
C {lab_pin.sym} 4300 630 0 1 {name=l223 lab=PFF}
C {lab_pin.sym} 4300 600 0 1 {name=l224 lab=VDD}
T {bias gate to its off rail} 4430 590 0 0 0.2 0.2 {}
