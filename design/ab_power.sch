v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_power.sch  power switch, supply detector and isolation of the sequencer
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SLEEP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=BG}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=SEQ_DUM_ON}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=SEQ_RUN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=SEQ_BGOOD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSEQ}
C {opin.sym} -400 -160 0 0 {name=p9 lab=SLEEP_INT}
C {opin.sym} -400 -130 0 0 {name=p10 lab=REF_ON}
C {opin.sym} -400 -100 0 0 {name=p11 lab=DUM_ON}
C {opin.sym} -400 -70 0 0 {name=p12 lab=RUN}
C {opin.sym} -400 -40 0 0 {name=p13 lab=BGOOD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=SLEEP}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=SLEEPB}
T {logic: N 0.15/0.13 um (the halo makes L = 0.13 um leak least, 1.9 nA per um at fast), P 0.3/0.25 um (0.7 nA per um); each gate leaks under 0.4 nA in sleep} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=SLEEP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=SLEEPB}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPH l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=SLEEPB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=HG}
T {HG is SLEEP again, driving header and clamp} 540 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=SLEEPB}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=HG}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MHDR l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=HG}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=VSEQ}
T {current-limited header: saturates at 18, 24 and 31 uA (slow, tt, fast), so VSEQ ramps over about 0.2 us in place of a 0.2 to 0.34 mA spike; thin oxide, because a thick-oxide one at 1.08 V has too little overdrive and spreads eight times over the corners; off-current 0.15 nA at fast} 1140 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MCLP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l21 lab=HG}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VSEQ}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=VSS}
T {thick-oxide clamp: no gate current from HG in sleep; it carries only the header leakage and empties VSEQ in 0.12 to 0.19 us} 1440 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPR l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 1 {name=l25 lab=SLEEP}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=RL}
C {lab_pin.sym} 20 290 0 0 {name=l28 lab=REF_ON}
T {REF_ON on VDD, so the reference starts at once} -60 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 260 0 0 {name=MPRL l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 260 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} -280 260 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} -280 230 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} -280 290 0 0 {name=l172 lab=RL}
T {always on, limits REF_ON's rise to some 50 ns: the start-up's long pull-up channels then draw their charge over that time, not in a 100 uA spike} -360 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=l29 lab=SLEEP}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=REF_ON}
C {lab_pin.sym} 320 290 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l33 lab=VSEQ}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 290 0 0 {name=l36 lab=DETN}
T {detector: wide short pull-up against a diode-lifted stack; SEQ_OK rises at 0.75, 0.76, 0.79 VDD (slow, tt, fast) in DC, 75 ns after VSEQ passes 0.8 VDD at slow; no feedback, so no latch for Newton to fight} 540 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MPDS l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 260 0 1 {name=l37 lab=SLEEPB}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 920 290 0 0 {name=l40 lab=DETN}
T {holds DETN high, so SEQ_OK low, in sleep} 840 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 1 {name=l41 lab=VSEQ}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=DETN}
C {lab_pin.sym} 1220 290 0 0 {name=l44 lab=DA}
T {0.3 um stack: enough current to pull DETN past the diode quickly at -20 C} 1140 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNDD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 1 {name=l45 lab=DA}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=DA}
C {lab_pin.sym} 1520 290 0 0 {name=l48 lab=DC}
T {the diode lifts the trip by a Vt, so it tracks the pull-up over corners} 1440 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNDS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 260 0 1 {name=l49 lab=SLEEPB}
C {lab_pin.sym} 1820 260 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1820 230 0 0 {name=l51 lab=DC}
C {lab_pin.sym} 1820 290 0 0 {name=l52 lab=VSS}
T {SLEEP opens the path to VSS} 1740 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPO l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 1 {name=l53 lab=DETN}
C {lab_pin.sym} 20 520 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l56 lab=SEQ_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 1 {name=l57 lab=DETN}
C {lab_pin.sym} 320 520 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 490 0 0 {name=l59 lab=SEQ_OK}
C {lab_pin.sym} 320 550 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPI1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 1 {name=l61 lab=SLEEPB}
C {lab_pin.sym} 620 520 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 620 490 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 620 550 0 0 {name=l64 lab=SLEEP_INT}
T {SLEEP_INT = SLEEP or not SEQ_OK (NAND of SLEEPB and SEQ_OK)} 540 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPI2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 1 {name=l65 lab=SEQ_OK}
C {lab_pin.sym} 920 520 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 920 490 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 920 550 0 0 {name=l68 lab=SLEEP_INT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 1 {name=l69 lab=SEQ_OK}
C {lab_pin.sym} 1220 520 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 490 0 0 {name=l71 lab=SLEEP_INT}
C {lab_pin.sym} 1220 550 0 0 {name=l72 lab=IA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 520 0 1 {name=l73 lab=SLEEPB}
C {lab_pin.sym} 1520 520 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1520 490 0 0 {name=l75 lab=IA}
C {lab_pin.sym} 1520 550 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPISO l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 520 0 1 {name=l77 lab=SLEEP_INT}
C {lab_pin.sym} 1820 520 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1820 490 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 550 0 0 {name=l80 lab=ISO}
T {ISO = not SLEEP_INT, the isolation enable; entry to outputs low takes 0.5 to 1.4 ns} 1740 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNISO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 520 0 1 {name=l81 lab=SLEEP_INT}
C {lab_pin.sym} 2120 520 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2120 490 0 0 {name=l83 lab=ISO}
C {lab_pin.sym} 2120 550 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPD1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 1 {name=l85 lab=SEQ_DUM_ON}
C {lab_pin.sym} 20 780 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 20 810 0 0 {name=l88 lab=NDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MPD2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 780 0 1 {name=l89 lab=ISO}
C {lab_pin.sym} 320 780 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 320 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 320 810 0 0 {name=l92 lab=NDB}
T {ISO low pulls NDB high} 240 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 780 0 1 {name=l93 lab=SEQ_DUM_ON}
C {lab_pin.sym} 620 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 620 750 0 0 {name=l95 lab=NDB}
C {lab_pin.sym} 620 810 0 0 {name=l96 lab=ND1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 780 0 1 {name=l97 lab=ISO}
C {lab_pin.sym} 920 780 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 920 750 0 0 {name=l99 lab=ND1}
C {lab_pin.sym} 920 810 0 0 {name=l100 lab=VSS}
T {ISO at the foot cuts every path to VSS} 840 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPDO l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 1 {name=l101 lab=NDB}
C {lab_pin.sym} 1220 780 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1220 750 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1220 810 0 0 {name=l104 lab=DUM_ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNDO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 780 0 1 {name=l105 lab=NDB}
C {lab_pin.sym} 1520 780 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l107 lab=DUM_ON}
C {lab_pin.sym} 1520 810 0 0 {name=l108 lab=VSS}
T {0.3 um N pulls DUM_ON low at once on entry} 1440 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPR1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 1 {name=l109 lab=SEQ_RUN}
C {lab_pin.sym} 20 1040 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l112 lab=NRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MPR2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1040 0 1 {name=l113 lab=ISO}
C {lab_pin.sym} 320 1040 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 320 1010 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 320 1070 0 0 {name=l116 lab=NRB}
T {ISO low pulls NRB high} 240 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1040 0 1 {name=l117 lab=SEQ_RUN}
C {lab_pin.sym} 620 1040 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 620 1010 0 0 {name=l119 lab=NRB}
C {lab_pin.sym} 620 1070 0 0 {name=l120 lab=NR1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MNR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1040 0 1 {name=l121 lab=ISO}
C {lab_pin.sym} 920 1040 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 920 1010 0 0 {name=l123 lab=NR1}
C {lab_pin.sym} 920 1070 0 0 {name=l124 lab=VSS}
T {ISO at the foot cuts every path to VSS} 840 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPRO l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 1 {name=l125 lab=NRB}
C {lab_pin.sym} 1220 1040 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1220 1010 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1220 1070 0 0 {name=l128 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNRO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 1 {name=l129 lab=NRB}
C {lab_pin.sym} 1520 1040 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1520 1010 0 0 {name=l131 lab=RUN}
C {lab_pin.sym} 1520 1070 0 0 {name=l132 lab=VSS}
T {0.3 um N pulls RUN low at once on entry} 1440 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPG1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 1 {name=l133 lab=SEQ_BGOOD}
C {lab_pin.sym} 20 1300 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 20 1270 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l136 lab=NGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MPG2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 1 {name=l137 lab=BG}
C {lab_pin.sym} 320 1300 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 320 1270 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 320 1330 0 0 {name=l140 lab=NGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPG3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 1 {name=l141 lab=ISO}
C {lab_pin.sym} 620 1300 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 620 1270 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 620 1330 0 0 {name=l144 lab=NGB}
T {ISO low pulls NGB high} 540 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 1 {name=l145 lab=SEQ_BGOOD}
C {lab_pin.sym} 920 1300 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 920 1270 0 0 {name=l147 lab=NGB}
C {lab_pin.sym} 920 1330 0 0 {name=l148 lab=NG1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 1 {name=l149 lab=BG}
C {lab_pin.sym} 1220 1300 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1220 1270 0 0 {name=l151 lab=NG1}
C {lab_pin.sym} 1220 1330 0 0 {name=l152 lab=NG2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 1 {name=l153 lab=ISO}
C {lab_pin.sym} 1520 1300 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1520 1270 0 0 {name=l155 lab=NG2}
C {lab_pin.sym} 1520 1330 0 0 {name=l156 lab=VSS}
T {ISO at the foot cuts every path to VSS} 1440 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPGO l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 1 {name=l157 lab=NGB}
C {lab_pin.sym} 1820 1300 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1820 1270 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1820 1330 0 0 {name=l160 lab=BGOOD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNGO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1300 0 1 {name=l161 lab=NGB}
C {lab_pin.sym} 2120 1300 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2120 1270 0 0 {name=l163 lab=BGOOD}
C {lab_pin.sym} 2120 1330 0 0 {name=l164 lab=VSS}
T {0.3 um N pulls BGOOD low at once on entry} 2040 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MCAP l=10u w=10u ng=1 m=18 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 1 {name=l165 lab=VSEQ}
C {lab_pin.sym} 20 1560 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 20 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 20 1590 0 0 {name=l168 lab=VSS}
T {thick-oxide MOS capacitor, 4.0 to 4.4 fF per um2 and no gate current (thin oxide leaks 3.8 nA per um2 at fast): 18 x 10 um x 10 um, about 7.7 pF: a clock edge draws up to 0.29 pC, and the header drops about 6 mV at fast, so 16 units left only 3.5 mV of the 50 mV droop budget} -60 1620 0 0 0.18 0.18 {}
