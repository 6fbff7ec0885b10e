v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {post-amplifier: degenerated NMOS pair, rppd loads with PMOS bleed, load poles on the pin load} -400 -800 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -540 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -510 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=ENB}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=PPB l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -90 20 -110 {lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=VDD}
N 20 -30 20 -10 {lab=PB}
C {lab_pin.sym} 20 -10 0 1 {name=l14 lab=PB}
N 20 -60 100 -60 {lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l16 lab=PB}
T {PMOS bias diode, 0.2 uA per um: PB1 and PB2 keep saturation up to a 0.2 V swing at fast_hot} 170 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=PPBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 90 20 70 {lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
N 20 150 20 170 {lab=PB}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=PB}
N 20 120 100 120 {lab=VDD}
C {lab_pin.sym} 100 120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l20 lab=EN}
T {EN low: PMOS bias gates to VDD} 170 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=PCB l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 270 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=VDD}
N 20 330 20 350 {lab=VCP}
C {lab_pin.sym} 20 350 0 1 {name=l22 lab=VCP}
N 20 300 100 300 {lab=VDD}
C {lab_pin.sym} 100 300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=PB}
T {2 uA into the cascode bias diode, density of PPB} 170 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MD l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 450 20 430 {lab=VCP}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=VCP}
N 20 510 20 530 {lab=T}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=T}
N 20 480 100 480 {lab=VSS}
C {lab_pin.sym} 100 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l28 lab=VCP}
T {VCP rides on the tail; short and narrow so it tracks K1: pair 50 mV above Vdsat at every corner} 170 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=VCSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 630 20 610 {lab=VCP}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=VCP}
N 20 690 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l30 lab=VSS}
N 20 660 100 660 {lab=VSS}
C {lab_pin.sym} 100 660 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l32 lab=ENB}
T {EN low: cascode gates to VSS} 170 650 0 0 0.2 0.2 {}
T {input pole} -40 960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=RIN w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1020 0 1000 {lab=INP}
C {lab_pin.sym} 0 1000 0 1 {name=l33 lab=INP}
N 0 1080 0 1100 {lab=GP}
C {lab_pin.sym} 0 1100 0 1 {name=l34 lab=GP}
T {2.6 kohm: input pole near 0.6 ns, the load pole filters} 170 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1230 0 0 {name=CIN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
N 0 1200 0 1180 {lab=GP}
C {lab_pin.sym} 0 1180 0 1 {name=l35 lab=GP}
N 0 1260 0 1280 {lab=VSS}
C {lab_pin.sym} 0 1280 0 1 {name=l36 lab=VSS}
T {73 fF} 170 1220 0 0 0.2 0.2 {}
T {pair} 660 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M1 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -630 720 -650 {lab=D1}
C {lab_pin.sym} 720 -650 0 1 {name=l37 lab=D1}
N 720 -570 720 -550 {lab=S1}
C {lab_pin.sym} 720 -550 0 1 {name=l38 lab=S1}
N 720 -600 800 -600 {lab=VSS}
C {lab_pin.sym} 800 -600 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 680 -600 0 0 {name=l40 lab=GP}
T {weak inversion, gm/Id near 21; gate area as before} 870 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -420 0 0 {name=M2 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -450 720 -470 {lab=D2}
C {lab_pin.sym} 720 -470 0 1 {name=l41 lab=D2}
N 720 -390 720 -370 {lab=S2}
C {lab_pin.sym} 720 -370 0 1 {name=l42 lab=S2}
N 720 -420 800 -420 {lab=VSS}
C {lab_pin.sym} 800 -420 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 680 -420 0 0 {name=l44 lab=INN}
T {weak inversion, gm/Id near 21; gate area as before} 870 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -240 0 0 {name=RS1 w=3.9e-6 l=3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 -270 700 -290 {lab=S1}
C {lab_pin.sym} 700 -290 0 1 {name=l45 lab=S1}
N 700 -210 700 -190 {lab=T}
C {lab_pin.sym} 700 -190 0 1 {name=l46 lab=T}
T {rhigh, 1.1 kohm: linear to 50,000 e at fast_hot; its TC and spread offset those of gm and RL} 870 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -60 0 0 {name=RS2 w=3.9e-6 l=3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 -90 700 -110 {lab=S2}
C {lab_pin.sym} 700 -110 0 1 {name=l47 lab=S2}
N 700 -30 700 -10 {lab=T}
C {lab_pin.sym} 700 -10 0 1 {name=l48 lab=T}
T {rhigh, 1.1 kohm: linear to 50,000 e at fast_hot; its TC and spread offset those of gm and RL} 870 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MT l=2u w=58u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 90 720 70 {lab=T}
C {lab_pin.sym} 720 70 0 1 {name=l49 lab=T}
N 720 150 720 170 {lab=VSS}
C {lab_pin.sym} 720 170 0 1 {name=l50 lab=VSS}
N 720 120 800 120 {lab=VSS}
C {lab_pin.sym} 800 120 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 680 120 0 0 {name=l52 lab=IB}
T {58 uA tail} 870 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=K1 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 270 720 250 {lab=OUTN}
C {lab_pin.sym} 720 250 0 1 {name=l53 lab=OUTN}
N 720 330 720 350 {lab=D1}
C {lab_pin.sym} 720 350 0 1 {name=l54 lab=D1}
N 720 300 800 300 {lab=VSS}
C {lab_pin.sym} 800 300 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l56 lab=VCP}
T {cascode: the pair drain would cut the gain to 6} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=K2 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 450 720 430 {lab=OUTP}
C {lab_pin.sym} 720 430 0 1 {name=l57 lab=OUTP}
N 720 510 720 530 {lab=D2}
C {lab_pin.sym} 720 530 0 1 {name=l58 lab=D2}
N 720 480 800 480 {lab=VSS}
C {lab_pin.sym} 800 480 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 680 480 0 0 {name=l60 lab=VCP}
T {cascode} 870 470 0 0 0.2 0.2 {}
T {loads} 1360 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RL1 w=0.5e-6 l=49.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 -630 1400 -650 {lab=VDD}
C {lab_pin.sym} 1400 -650 0 1 {name=l61 lab=VDD}
N 1400 -570 1400 -550 {lab=OUTP}
C {lab_pin.sym} 1400 -550 0 1 {name=l62 lab=OUTP}
T {25.6 kohm: 1.4 % short, centres the baseline over corners} 1570 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -420 0 0 {name=RL2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 -450 1400 -470 {lab=VDD}
C {lab_pin.sym} 1400 -470 0 1 {name=l63 lab=VDD}
N 1400 -390 1400 -370 {lab=OUTN}
C {lab_pin.sym} 1400 -370 0 1 {name=l64 lab=OUTN}
T {26 kohm for a gain near 8; Tb near 8 ns with the 250 fF pin load} 1570 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=PB1 l=1u w=72u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -270 1420 -290 {lab=VDD}
C {lab_pin.sym} 1420 -290 0 1 {name=l65 lab=VDD}
N 1420 -210 1420 -190 {lab=OUTP}
C {lab_pin.sym} 1420 -190 0 1 {name=l66 lab=OUTP}
N 1420 -240 1500 -240 {lab=VDD}
C {lab_pin.sym} 1500 -240 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1380 -240 0 0 {name=l68 lab=PB}
T {17 uA, about half the pair current: CM 0.87 V, 0.83 V at slow_cold} 1570 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=PB2 l=1u w=72u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -90 1420 -110 {lab=VDD}
C {lab_pin.sym} 1420 -110 0 1 {name=l69 lab=VDD}
N 1420 -30 1420 -10 {lab=OUTN}
C {lab_pin.sym} 1420 -10 0 1 {name=l70 lab=OUTN}
N 1420 -60 1500 -60 {lab=VDD}
C {lab_pin.sym} 1500 -60 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1380 -60 0 0 {name=l72 lab=PB}
T {17 uA, about half the pair current: CM 0.87 V, 0.83 V at slow_cold} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 120 0 0 {name=WOP model=cparasitic C=5f spiceprefix=X}
N 1400 90 1400 70 {lab=OUTP}
C {lab_pin.sym} 1400 70 0 1 {name=l73 lab=OUTP}
N 1400 150 1400 170 {lab=VSS}
C {lab_pin.sym} 1400 170 0 1 {name=l74 lab=VSS}
T {wire load} 1570 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=WON model=cparasitic C=5f spiceprefix=X}
N 1400 270 1400 250 {lab=OUTN}
C {lab_pin.sym} 1400 250 0 1 {name=l75 lab=OUTN}
N 1400 330 1400 350 {lab=VSS}
C {lab_pin.sym} 1400 350 0 1 {name=l76 lab=VSS}
T {wire load} 1570 290 0 0 0.2 0.2 {}
T {load pole: RL against the pin load} 1360 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 480 0 0 {name=COP model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
N 1400 450 1400 430 {lab=OUTP}
C {lab_pin.sym} 1400 430 0 1 {name=l77 lab=OUTP}
N 1400 510 1400 530 {lab=VSS}
C {lab_pin.sym} 1400 530 0 1 {name=l78 lab=VSS}
T {14 fF trim on the 250 fF pin load} 1570 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=CON model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
N 1400 630 1400 610 {lab=OUTN}
C {lab_pin.sym} 1400 610 0 1 {name=l79 lab=OUTN}
N 1400 690 1400 710 {lab=VSS}
C {lab_pin.sym} 1400 710 0 1 {name=l80 lab=VSS}
T {14 fF trim on the 250 fF pin load} 1570 650 0 0 0.2 0.2 {}
