v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -70 90 -70 {}
L 4 90 -70 90 70 {}
L 4 90 70 -90 70 {}
L 4 -90 70 -90 -70 {}
L 4 -110 -40 -90 -40 {}
L 4 -110 -20 -90 -20 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 -110 0 -90 0 {}
L 4 -110 20 -90 20 {}
L 4 -110 40 -90 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=INP dir=in}
B 5 -112.5 -22.5 -107.5 -17.5 {name=INN dir=in}
B 5 107.5 -12.5 112.5 -7.5 {name=OUTP dir=out}
B 5 107.5 7.5 112.5 12.5 {name=OUTN dir=out}
B 5 -112.5 -2.5 -107.5 2.5 {name=IB dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=EN dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=ENB dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -90 -90 0 0 0.2 0.2 {}
T {INP} -85 -46 0 0 0.15 0.15 {}
T {INN} -85 -26 0 0 0.15 0.15 {}
T {OUTP} 85 -16 0 1 0.15 0.15 {}
T {OUTN} 85 4 0 1 0.15 0.15 {}
T {IB} -85 -6 0 0 0.15 0.15 {}
T {EN} -85 14 0 0 0.15 0.15 {}
T {ENB} -85 34 0 0 0.15 0.15 {}
T {VDD} 5 -67 0 0 0.15 0.15 {}
T {VSS} 5 53 0 0 0.15 0.15 {}
