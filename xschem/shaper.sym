v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VG dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VGSENSE dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=OUT dir=out}
B 5 137.5 7.5 142.5 12.5 {name=REF dir=out}
B 5 -142.5 -52.5 -137.5 -47.5 {name=TRIM0 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=TRIM1 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=TRIM2 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=RUN dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=RUNB dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=IB dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=EN dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=ENB dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -120 -140 0 0 0.2 0.2 {}
T {VG} -115 -96 0 0 0.15 0.15 {}
T {VGSENSE} -115 -76 0 0 0.15 0.15 {}
T {OUT} 115 -16 0 1 0.15 0.15 {}
T {REF} 115 4 0 1 0.15 0.15 {}
T {TRIM0} -115 -56 0 0 0.15 0.15 {}
T {TRIM1} -115 -36 0 0 0.15 0.15 {}
T {TRIM2} -115 -16 0 0 0.15 0.15 {}
T {RUN} -115 4 0 0 0.15 0.15 {}
T {RUNB} -115 24 0 0 0.15 0.15 {}
T {IB} -115 44 0 0 0.15 0.15 {}
T {EN} -115 64 0 0 0.15 0.15 {}
T {ENB} -115 84 0 0 0.15 0.15 {}
T {VDD} 5 -117 0 0 0.15 0.15 {}
T {VSS} 5 103 0 0 0.15 0.15 {}
