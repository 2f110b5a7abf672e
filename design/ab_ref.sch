v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_ref.sch  beta-multiplier reference on rppd
------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=REF_ON}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=NB}
C {opin.sym} -400 -450 0 0 {name=p6 lab=IB}
C {opin.sym} -400 -420 0 0 {name=p7 lab=IBG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 1 {name=l1 lab=PB}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=PB}
T {long channels hold the line sensitivity} -60 -540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MP2 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 320 -600 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=NC}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP3 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 620 -600 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l12 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MC2 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 1 {name=l13 lab=NC}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -330 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l16 lab=D2}
T {cascode keeps the supply off M2} -60 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MC1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 1 {name=l17 lab=NC}
C {lab_pin.sym} 320 -300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=NC}
C {lab_pin.sym} 320 -270 0 0 {name=l20 lab=NB}
T {diode sets NC for MC2, MCG and MCT} 240 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MCG l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 1 {name=l21 lab=NC}
C {lab_pin.sym} 620 -300 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -330 0 0 {name=l23 lab=IBG}
C {lab_pin.sym} 620 -270 0 0 {name=l24 lab=DG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l25 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 20 30 0 0 {name=l28 lab=R2}
T {K = 8, 4 um channels halve the offset of M1 and M2} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 320 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 320 30 0 0 {name=l32 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MG l=4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=DG}
C {lab_pin.sym} 620 30 0 0 {name=l36 lab=SG}
T {MG, MCG and MSG are quarter copies of M1, MC1 and MS1} 540 60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 20 250 0 0 {name=R1A w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 220 0 0 {name=lr10a lab=R2}
C {lab_pin.sym} 20 280 0 0 {name=lr10b lab=R1_TAP1}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=R1B w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 0 {name=lr11a lab=R1_TAP1}
C {lab_pin.sym} 100 280 0 0 {name=lr11b lab=R1_TAP2}
C {sg13g2_pr/rppd.sym} 180 250 0 0 {name=R1C w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 220 0 0 {name=lr12a lab=R1_TAP2}
C {lab_pin.sym} 180 280 0 0 {name=lr12b lab=S2}
T {840 squares set the PTAT share, about 0.4 uA, in three 140 um segments because one long device stopped gate-level transients} -40 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 1 {name=l39 lab=REF_ON}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 20 530 0 0 {name=l42 lab=VSS}
T {minimum length leaks least when off} -60 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 1 {name=l43 lab=REF_ON}
C {lab_pin.sym} 320 500 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 320 530 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSG l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 1 {name=l47 lab=REF_ON}
C {lab_pin.sym} 620 500 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=SG}
C {lab_pin.sym} 620 530 0 0 {name=l50 lab=VSS}
T {CTAT branch} 900 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MCT l=8u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l51 lab=NC}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 920 30 0 0 {name=l54 lab=CT}
T {MCT runs near the current density of MC1, so CT sits near NB} 840 60 0 0 0.18 0.18 {}
T {and RC carries about NB / RC} 840 80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 920 250 0 0 {name=RCA w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 220 0 0 {name=lrc0a lab=CT}
C {lab_pin.sym} 920 280 0 0 {name=lrc0b lab=RC_TAP1}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RCB w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=lrc1a lab=RC_TAP1}
C {lab_pin.sym} 1000 280 0 0 {name=lrc1b lab=RC_TAP2}
C {sg13g2_pr/rppd.sym} 1080 250 0 0 {name=RCC w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 220 0 0 {name=lrc2a lab=RC_TAP2}
C {lab_pin.sym} 1080 280 0 0 {name=lrc2b lab=RC_TAP3}
C {sg13g2_pr/rppd.sym} 1160 250 0 0 {name=RCD w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 220 0 0 {name=lrc3a lab=RC_TAP3}
C {lab_pin.sym} 1160 280 0 0 {name=lrc3b lab=SC}
T {1120 squares in four segments set the CTAT share, about 0.7 uA, drawn from PB} 860 310 0 0 0.18 0.18 {}
T {so every copy of PB carries the flattened sum} 860 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 1 {name=l57 lab=REF_ON}
C {lab_pin.sym} 920 500 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 920 470 0 0 {name=l59 lab=SC}
C {lab_pin.sym} 920 530 0 0 {name=l60 lab=VSS}
