v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=IREF dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=VREF dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VTHREF dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=IB_PRE dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=IB_SH dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_POST dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_DISC dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ENB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=RUNB dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 -100 -120 -80 -120 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
T {@symname} -30 60 0 0 0.25 0.25 {}
T {@name} -30 90 0 0 0.2 0.2 {}
T {IREF} -75 -125 0 0 0.15 0.15 {}
T {VREF} 45 -125 0 0 0.15 0.15 {}
T {VTHREF} 35 -105 0 0 0.15 0.15 {}
T {IB_PRE} 35 -85 0 0 0.15 0.15 {}
T {IB_SH} 40 -65 0 0 0.15 0.15 {}
T {IB_POST} 30 -45 0 0 0.15 0.15 {}
T {IB_DISC} 30 -25 0 0 0.15 0.15 {}
T {EN} -75 -5 0 0 0.15 0.15 {}
T {ENB} -75 15 0 0 0.15 0.15 {}
T {RUNB} -75 35 0 0 0.15 0.15 {}
