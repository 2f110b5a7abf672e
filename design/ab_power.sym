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
ab_power.sym  power switch, supply detector and isolation of the sequencer
------------------------------------------------------------} -60 -225 0 0 0.1 0.1 {layer=8}
L 4 -60 -135 60 -135 {}
L 4 -60 135 60 135 {}
L 4 -60 -135 -60 135 {}
L 4 60 -135 60 135 {}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} -40 140 0 0 0.2 0.2 {}
L 7 -80 -115 -60 -115 {}
B 5 -82.5 -117.5 -77.5 -112.5 {name=VDD dir=inout}
T {VDD} -55 -121 0 0 0.15 0.15 {}
L 7 -80 -95 -60 -95 {}
B 5 -82.5 -97.5 -77.5 -92.5 {name=VSS dir=inout}
T {VSS} -55 -101 0 0 0.15 0.15 {}
L 7 -80 -75 -60 -75 {}
B 5 -82.5 -77.5 -77.5 -72.5 {name=SLEEP dir=in}
T {SLEEP} -55 -81 0 0 0.15 0.15 {}
L 7 -80 -55 -60 -55 {}
B 5 -82.5 -57.5 -77.5 -52.5 {name=BG dir=in}
T {BG} -55 -61 0 0 0.15 0.15 {}
L 7 -80 -35 -60 -35 {}
B 5 -82.5 -37.5 -77.5 -32.5 {name=SEQ_DUM_ON dir=in}
T {SEQ_DUM_ON} -55 -41 0 0 0.15 0.15 {}
L 7 -80 -15 -60 -15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=SEQ_RUN dir=in}
T {SEQ_RUN} -55 -21 0 0 0.15 0.15 {}
L 7 -80 5 -60 5 {}
B 5 -82.5 2.5 -77.5 7.5 {name=SEQ_BGOOD dir=in}
T {SEQ_BGOOD} -55 -1 0 0 0.15 0.15 {}
L 7 -80 25 -60 25 {}
B 5 -82.5 22.5 -77.5 27.5 {name=VSEQ dir=inout}
T {VSEQ} -55 19 0 0 0.15 0.15 {}
L 7 -80 45 -60 45 {}
B 5 -82.5 42.5 -77.5 47.5 {name=SLEEP_INT dir=out}
T {SLEEP_INT} -55 39 0 0 0.15 0.15 {}
L 7 -80 65 -60 65 {}
B 5 -82.5 62.5 -77.5 67.5 {name=REF_ON dir=out}
T {REF_ON} -55 59 0 0 0.15 0.15 {}
L 7 -80 85 -60 85 {}
B 5 -82.5 82.5 -77.5 87.5 {name=DUM_ON dir=out}
T {DUM_ON} -55 79 0 0 0.15 0.15 {}
L 7 -80 105 -60 105 {}
B 5 -82.5 102.5 -77.5 107.5 {name=RUN dir=out}
T {RUN} -55 99 0 0 0.15 0.15 {}
L 7 -80 125 -60 125 {}
B 5 -82.5 122.5 -77.5 127.5 {name=BGOOD dir=out}
T {BGOOD} -55 119 0 0 0.15 0.15 {}
