v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
T {@symname} -40 -125 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
T {VDD} -55 -86 0 0 0.15 0.15 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
T {VSS} -55 -66 0 0 0.15 0.15 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=NG dir=in}
T {NG} -55 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=NC dir=in}
T {NC} -55 -26 0 0 0.15 0.15 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
T {EN} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RUN dir=in}
T {RUN} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DUM_ON dir=in}
T {DUM_ON} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUT dir=inout}
T {OUT} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DUM dir=inout}
T {DUM} -55 74 0 0 0.15 0.15 {}
