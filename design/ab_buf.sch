v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_buf.sch  inverter pair for a sequencer output
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=A}
C {opin.sym} -400 -210 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=A}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=YB}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=YB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=YB}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=VSS}
