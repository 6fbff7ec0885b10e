v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IN dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INSENSE dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ENB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=RUN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=RUNB dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -100 100 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} -30 10 0 0 0.2 0.2 {}
T {IN} -75 -105 0 0 0.15 0.15 {}
T {INSENSE} -75 -85 0 0 0.15 0.15 {}
T {OUT} 50 -105 0 0 0.15 0.15 {}
T {VREF} -75 -45 0 0 0.15 0.15 {}
T {IB} -75 -5 0 0 0.15 0.15 {}
T {EN} -75 35 0 0 0.15 0.15 {}
T {ENB} -75 55 0 0 0.15 0.15 {}
T {RUN} -75 75 0 0 0.15 0.15 {}
T {RUNB} -75 95 0 0 0.15 0.15 {}
