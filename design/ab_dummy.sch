v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_dummy.sch  shared pre-charged dummy diode
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=REF_ON}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=NG}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=DUM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=DUM}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=DH}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=DUM}
T {takes all four sources plus the bleed} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPH l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 1 {name=l13 lab=REFB}
C {lab_pin.sym} 20 260 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l16 lab=DH}
T {opens the diode in sleep, where every cell's dummy switch is closed and its source leaks} -60 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MIP l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=l17 lab=REF_ON}
C {lab_pin.sym} 320 260 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 290 0 0 {name=l20 lab=REFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l21 lab=REF_ON}
C {lab_pin.sym} 620 260 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=REFB}
C {lab_pin.sym} 620 290 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBL l=10u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=NG}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=BX}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=VSS}
T {quarter source keeps the diode biased} 240 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=REF_ON}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=DUM}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=BX}
