v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_ref.sym  beta-multiplier reference on rppd
------------------------------------------------------------} -60 -150 0 0 0.1 0.1 {layer=8}
L 4 -60 -80 60 -80 {}
L 4 -60 200 60 200 {}
L 4 -60 -80 -60 200 {}
L 4 60 -80 60 200 {}
T {@symname} -40 -105 0 0 0.25 0.25 {}
T {@name} -40 205 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
T {VDD} -55 -66 0 0 0.15 0.15 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
T {VSS} -55 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=REF_ON dir=in}
T {REF_ON} -55 -26 0 0 0.15 0.15 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PB dir=inout}
T {PB} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=NB dir=inout}
T {NB} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=out}
T {IB} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IBG dir=out}
T {IBG} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM0 dir=in}
T {TRIM0} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIM1 dir=in}
T {TRIM1} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TRIM2 dir=in}
T {TRIM2} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TRIM3 dir=in}
T {TRIM3} -55 134 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TRIM4 dir=in}
T {TRIM4} -55 154 0 0 0.15 0.15 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=TRIM5 dir=in}
T {TRIM5} -55 174 0 0 0.15 0.15 {}
