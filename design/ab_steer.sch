v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_steer.sch  steering cell with make-before-break switch pair
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=NG}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=NC}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=RUN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=DUM_ON}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=OUT}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=DUM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSA l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=NG}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=XS}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {two units as drawn, 120 um2 in all for matching} -60 60 0 0 0.18 0.18 {}
T {W/L 1.2 keeps Vdsat under 0.16 V at fast} -60 80 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MSB l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 1 {name=l1b lab=NG}
C {lab_pin.sym} 20 -260 0 0 {name=l2b lab=VSS}
C {lab_pin.sym} 20 -290 0 0 {name=l3b lab=XS}
C {lab_pin.sym} 20 -230 0 0 {name=l4b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=NC}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=XS}
T {wide and short: Vdsat near 4 kT/q at 1 uA} 240 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=GOUT}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=Y}
T {minimum L and narrow W keep sleep leakage low} 540 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=GDUM}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=DUM}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=EN}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l21 lab=RUN}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 1 {name=l25 lab=EN}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=SB}
C {lab_pin.sym} 20 290 0 0 {name=l28 lab=NA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=l29 lab=RUN}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=NA1}
C {lab_pin.sym} 320 290 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 290 0 0 {name=l36 lab=SEL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 260 0 1 {name=l37 lab=SB}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=SEL}
C {lab_pin.sym} 920 290 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP4 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 1 {name=l41 lab=SEL}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 290 0 0 {name=l44 lab=SD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 1 {name=l45 lab=SEL}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=SD1}
C {lab_pin.sym} 1520 290 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MK1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 1 {name=l49 lab=SD1}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l52 lab=VSS}
T {thick-oxide gate capacitance sets the make-before-break overlap without gate leakage} -60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MP5 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 1 {name=l53 lab=SD1}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 320 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 320 550 0 0 {name=l56 lab=SD2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 1 {name=l57 lab=SD1}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 620 490 0 0 {name=l59 lab=SD2}
C {lab_pin.sym} 620 550 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MK2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 1 {name=l61 lab=SD2}
C {lab_pin.sym} 920 520 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 920 490 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 550 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MP6 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 1 {name=l65 lab=SEL}
C {lab_pin.sym} 1220 520 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 490 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 550 0 0 {name=l68 lab=PO1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP7 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 520 0 1 {name=l69 lab=SD2}
C {lab_pin.sym} 1520 520 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1520 490 0 0 {name=l71 lab=PO1}
C {lab_pin.sym} 1520 550 0 0 {name=l72 lab=GOB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP8 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 1 {name=l73 lab=DUM_ON}
C {lab_pin.sym} 20 780 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 810 0 0 {name=l76 lab=GOB}
T {DUM_ON only permits the output} -60 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 780 0 1 {name=l77 lab=SEL}
C {lab_pin.sym} 320 780 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 320 750 0 0 {name=l79 lab=GOB}
C {lab_pin.sym} 320 810 0 0 {name=l80 lab=NO1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 780 0 1 {name=l81 lab=SD2}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 620 750 0 0 {name=l83 lab=GOB}
C {lab_pin.sym} 620 810 0 0 {name=l84 lab=NO1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 780 0 1 {name=l85 lab=DUM_ON}
C {lab_pin.sym} 920 780 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 920 750 0 0 {name=l87 lab=NO1}
C {lab_pin.sym} 920 810 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MP9 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 1 {name=l89 lab=GOB}
C {lab_pin.sym} 1220 780 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1220 810 0 0 {name=l92 lab=GOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 780 0 1 {name=l93 lab=GOB}
C {lab_pin.sym} 1520 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l95 lab=GOUT}
C {lab_pin.sym} 1520 810 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP10 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 1 {name=l97 lab=SB}
C {lab_pin.sym} 20 1040 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l100 lab=PD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MP11 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1040 0 1 {name=l101 lab=SD1}
C {lab_pin.sym} 320 1040 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 320 1010 0 0 {name=l103 lab=PD1}
C {lab_pin.sym} 320 1070 0 0 {name=l104 lab=GDB}
T {the dummy switch ignores DUM_ON, so every source drains into DUM while NG is up} 540 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1040 0 1 {name=l109 lab=SB}
C {lab_pin.sym} 920 1040 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 920 1010 0 0 {name=l111 lab=GDB}
C {lab_pin.sym} 920 1070 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 1 {name=l113 lab=SD1}
C {lab_pin.sym} 1220 1040 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1220 1010 0 0 {name=l115 lab=GDB}
C {lab_pin.sym} 1220 1070 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP13 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 1 {name=l121 lab=GDB}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 20 1270 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l124 lab=GDUM}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 1 {name=l125 lab=GDB}
C {lab_pin.sym} 320 1300 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 320 1270 0 0 {name=l127 lab=GDUM}
C {lab_pin.sym} 320 1330 0 0 {name=l128 lab=VSS}
