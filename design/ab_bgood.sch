v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_bgood.sch  bias-good comparator against a gate-line replica
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=REF_ON}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=ZERO}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=NG}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=NC}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=IBG}
C {opin.sym} -400 -90 0 0 {name=p8 lab=BG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPG l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=IBG}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=IBG}
T {small units, so the threshold copy settles well ahead of NG} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPT1 l=2u w=1.03u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=IBG}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=N}
T {three units 3% wider than the IBG diode: the 0.25 IBG copy reads 1 to 2% low, and the trip lands at 0.76 to 0.79 of the line} 240 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPT2 l=2u w=1.03u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=IBG}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=N}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPT3 l=2u w=1.03u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=IBG}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRS1 l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=RX}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=VSS}
T {two units, a cascode and a switch exactly like a drawn cell, so the replica carries a source's current} 1140 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MRS2 l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -260 0 1 {name=l65 lab=NG}
C {lab_pin.sym} 1220 -260 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 -290 0 0 {name=l67 lab=RX}
C {lab_pin.sym} 1220 -230 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MRC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l21 lab=NC}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=RY}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=RX}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPK1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 1 {name=l25 lab=REF_ON}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l28 lab=N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPK2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=l29 lab=ZEROB}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 290 0 0 {name=l32 lab=N}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPZ l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l33 lab=ZERO}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 290 0 0 {name=l36 lab=ZEROB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 260 0 1 {name=l37 lab=ZERO}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=ZEROB}
C {lab_pin.sym} 920 290 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 1 {name=l41 lab=N}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 290 0 0 {name=l44 lab=N1}
T {small first stage flips fast} 1140 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 1 {name=l45 lab=N}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 1520 290 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 1 {name=l49 lab=N1}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l52 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 1 {name=l53 lab=N1}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 320 490 0 0 {name=l55 lab=N2}
C {lab_pin.sym} 320 550 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 620 490 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 620 550 0 0 {name=l60 lab=BG}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 1 {name=l61 lab=N2}
C {lab_pin.sym} 920 520 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 920 490 0 0 {name=l63 lab=BG}
C {lab_pin.sym} 920 550 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=MRW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -260 0 1 {name=l69 lab=REF_ON}
C {lab_pin.sym} 1520 -260 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1520 -290 0 0 {name=l71 lab=N}
C {lab_pin.sym} 1520 -230 0 0 {name=l72 lab=RY}
T {opens the replica in sleep: with N clamped high the 12 um} 1440 -200 0 0 0.18 0.18 {}
T {sources leak 23 nA through their cascode at fast} 1440 -180 0 0 0.18 0.18 {}
