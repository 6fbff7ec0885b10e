v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input protection} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -260 -180 0 0 {name=p1 lab=PAD}
C {iopin.sym} -260 -150 0 0 {name=p2 lab=IN}
C {iopin.sym} -260 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -260 -90 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=40e-6 l=1.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PAD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=IN}
T {10 ohm: 0.41 nV/rtHz} 20 -50 0 0 0.2 0.2 {}
T {20 um wide for the clamp current} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=PAD}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
T {clamp to VSS, gate tied to source} 240 -50 0 0 0.2 0.2 {}
T {4 fingers keep the PAD junction near 40 fF} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -160 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=PAD}
C {lab_pin.sym} 220 -160 0 0 {name=l10 lab=VDD}
T {clamp to VDD, gate tied to source} 240 -210 0 0 0.2 0.2 {}
T {junctions from the kit's w and ng rule} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=VSS}
T {IN wiring to the preamp} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=PAD}
C {lab_pin.sym} 500 30 0 0 {name=l14 lab=VSS}
T {PAD wiring and pad plate} 520 -10 0 0 0.2 0.2 {}
