v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_startup.sch  level-sensing start-up and sleep clamps
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=REF_ON}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=NB}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ZERO}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 1 {name=l1 lab=REF_ON}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=REFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 1 {name=l5 lab=REF_ON}
C {lab_pin.sym} 20 -300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=REFB}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MHP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 1 {name=l9 lab=REFB}
C {lab_pin.sym} 320 -600 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -570 0 0 {name=l12 lab=CLAMPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 1 {name=l13 lab=REFB}
C {lab_pin.sym} 320 -300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 320 -330 0 0 {name=l15 lab=CLAMPB}
C {lab_pin.sym} 320 -270 0 0 {name=l16 lab=VSS}
T {MCP turns on only after REF_ON has fallen past mid-supply} 240 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MCP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 1 {name=l17 lab=CLAMPB}
C {lab_pin.sym} 620 -600 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l20 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 1 {name=l21 lab=REFB}
C {lab_pin.sym} 620 -300 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -330 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 620 -270 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l25 lab=CLAMPB}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=SENSE}
T {presets ZERO high in sleep, so the comparator's clamp holds from the release} 540 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPU1 l=75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -600 0 1 {name=l29 lab=REFB}
C {lab_pin.sym} 920 -600 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 920 -630 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 920 -570 0 0 {name=l32 lab=PU1}
T {225 um of channel limit the pull-up to 10 to 45 nA} 840 -540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPU2 l=75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 1 {name=l33 lab=REFB}
C {lab_pin.sym} 1220 -600 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -630 0 0 {name=l35 lab=PU1}
C {lab_pin.sym} 1220 -570 0 0 {name=l36 lab=PU2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPU3 l=75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -600 0 1 {name=l37 lab=REFB}
C {lab_pin.sym} 1520 -600 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 -630 0 0 {name=l39 lab=PU2}
C {lab_pin.sym} 1520 -570 0 0 {name=l40 lab=PU3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 1 {name=l41 lab=REFB}
C {lab_pin.sym} 1820 -600 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1820 -630 0 0 {name=l43 lab=PU3}
C {lab_pin.sym} 1820 -570 0 0 {name=l44 lab=SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MSN l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 920 -300 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 920 -330 0 0 {name=l47 lab=SENSE}
C {lab_pin.sym} 920 -270 0 0 {name=l48 lab=SN}
T {a copy of M1, so ZERO falls and the injection stops before the reference overshoots by more than half (M1 / 8 let it reach 2.5 times)} 840 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CS model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l73 lab=SENSE}
C {lab_pin.sym} 900 30 0 0 {name=l74 lab=VDD}
T {150 fF hold SENSE up while the pull-up's channel draws its charge at wake} 840 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 1 {name=l75 lab=CLAMPB}
C {lab_pin.sym} 920 300 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 920 270 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 920 330 0 0 {name=l78 lab=VSS}
T {stops MSN leaking from the preset SENSE in sleep} 840 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MINJ l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 1 {name=l49 lab=ZERO}
C {lab_pin.sym} 1220 -300 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 -330 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 1220 -270 0 0 {name=l52 lab=INJ}
T {driven by ZERO, so ZERO is always high while it injects} 1140 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MIG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l69 lab=CLAMPB}
C {lab_pin.sym} 1220 0 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l71 lab=INJ}
C {lab_pin.sym} 1220 30 0 0 {name=l72 lab=VSS}
T {opens the injection in sleep, where ZERO is high and MCP holds PB} 1140 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l53 lab=SENSE}
C {lab_pin.sym} 1520 0 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l56 lab=SENSEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 1 {name=l57 lab=SENSE}
C {lab_pin.sym} 1520 300 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1520 270 0 0 {name=l59 lab=SENSEB}
C {lab_pin.sym} 1520 330 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 1 {name=l61 lab=SENSEB}
C {lab_pin.sym} 1820 0 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l64 lab=ZERO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 1 {name=l65 lab=SENSEB}
C {lab_pin.sym} 1820 300 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1820 270 0 0 {name=l67 lab=ZERO}
C {lab_pin.sym} 1820 330 0 0 {name=l68 lab=VSS}
