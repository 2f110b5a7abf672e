v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 90 60 90 {}
L 4 -60 -70 -60 90 {}
L 4 60 -70 60 90 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
T {VDD} -55 -56 0 0 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
T {VSS} -55 -36 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=REF_ON dir=in}
T {REF_ON} -55 -16 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=PB dir=in}
T {PB} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=NG dir=inout}
T {NG} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=NC dir=out}
T {NC} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ND dir=inout}
T {ND} -55 64 0 0 0.15 0.15 {}
