v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
T {VDD} -55 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -26 0 0 0.15 0.15 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF_ON dir=in}
T {REF_ON} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=NG dir=in}
T {NG} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=DUM dir=inout}
T {DUM} -55 34 0 0 0.15 0.15 {}
