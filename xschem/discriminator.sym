v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 -130 130 130 130 {}
L 4 -130 -130 -130 130 {}
L 4 130 -130 130 130 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 130 0 150 0 {}
L 4 -150 110 -130 110 {}
L 4 -80 130 -80 150 {}
L 4 -40 130 -40 150 {}
L 4 0 -150 0 -130 {}
L 4 40 130 40 150 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=INP dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=INN dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VTH dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=VTHREF dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=HIT_EN dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=HIT dir=out}
B 5 -152.5 107.5 -147.5 112.5 {name=IB dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=EN dir=in}
B 5 -42.5 147.5 -37.5 152.5 {name=ENB dir=in}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 37.5 147.5 42.5 152.5 {name=VSS dir=inout}
T {INP} -125 -108 0 0 0.2 0.2 {}
T {INN} -125 -78 0 0 0.2 0.2 {}
T {VTH} -125 -38 0 0 0.2 0.2 {}
T {VTHREF} -125 -8 0 0 0.2 0.2 {}
T {HIT_EN} -125 32 0 0 0.2 0.2 {}
T {HIT} 125 -8 0 1 0.2 0.2 {}
T {IB} -125 102 0 0 0.2 0.2 {}
T {EN} -90 110 0 0 0.2 0.2 {}
T {ENB} -50 110 0 0 0.2 0.2 {}
T {VDD} 5 -125 0 0 0.2 0.2 {}
T {VSS} 30 110 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 135 -150 0 0 0.2 0.2 {}
