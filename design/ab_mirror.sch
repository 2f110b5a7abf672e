v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ab_mirror.sch  cascode bias, gate-line follower and clamps
------------------------------------------------------------} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=REF_ON}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=NG}
C {opin.sym} -400 -150 0 0 {name=p6 lab=NC}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=ND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=16u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=NC}
T {7/16 of a reference branch, about 0.5 uA} -60 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA l=2u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=NC}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=NC}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=NA}
T {cascode replica at the cells' current density} 240 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB l=2u w=0.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=NC}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=NA}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=NR}
T {MB and RN set the sources' Vds, see RN} 540 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPI l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=REF_ON}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=REFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=REF_ON}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=REFB}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MCG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l21 lab=REFB}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=NG}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MCC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 1 {name=l25 lab=REFB}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=NC}
C {lab_pin.sym} 20 290 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 620 510 0 0 {name=RNA w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 480 0 0 {name=lrn0a lab=NR}
C {lab_pin.sym} 620 540 0 0 {name=lrn0b lab=RN_TAP1}
C {sg13g2_pr/rppd.sym} 700 510 0 0 {name=RNB w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 480 0 0 {name=lrn1a lab=RN_TAP1}
C {lab_pin.sym} 700 540 0 0 {name=lrn1b lab=RN_TAP2}
C {sg13g2_pr/rppd.sym} 780 510 0 0 {name=RNC w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 480 0 0 {name=lrn2a lab=RN_TAP2}
C {lab_pin.sym} 780 540 0 0 {name=lrn2b lab=RN_TAP3}
C {sg13g2_pr/rppd.sym} 860 510 0 0 {name=RND w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 480 0 0 {name=lrn3a lab=RN_TAP3}
C {lab_pin.sym} 860 540 0 0 {name=lrn3b lab=VSS}
T {The drop on RN follows the reference's rppd, so it rises at slow} 560 570 0 0 0.18 0.18 {}
T {and falls at fast as the saturation voltages need. MB in triode} 560 590 0 0 0.18 0.18 {}
T {trims the swing so the source and cascode margins balance.} 560 610 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MF l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 1 {name=l29 lab=ND}
C {lab_pin.sym} 20 800 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l32 lab=NG}
T {follower from the input cascode's drain: NG may then sit below} -60 860 0 0 0.18 0.18 {}
T {the sources' Vds, as it does at fast; long, for a large Vgs} -60 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MD l=10u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l33 lab=NG}
C {lab_pin.sym} 320 800 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 320 770 0 0 {name=l35 lab=NG}
C {lab_pin.sym} 320 830 0 0 {name=l36 lab=VSS}
T {a source's current as the follower's load; its gm} 240 860 0 0 0.18 0.18 {}
T {keeps NG's pole above the loop's crossover} 240 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MK1 l=12u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 1 {name=l37 lab=ND}
C {lab_pin.sym} 620 800 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 620 770 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MK2 l=12u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 1 {name=l41 lab=ND}
C {lab_pin.sym} 920 800 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 920 770 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 830 0 0 {name=l44 lab=VSS}
T {about 3.5 pF on ND is the loop's dominant pole: without it} 540 860 0 0 0.18 0.18 {}
T {the NG node's pole leaves no phase margin} 540 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 1 {name=l45 lab=REFB}
C {lab_pin.sym} 1220 800 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 770 0 0 {name=l47 lab=ND}
C {lab_pin.sym} 1220 830 0 0 {name=l48 lab=VSS}
T {ND clamped in sleep, or the follower would hold NG up} 1140 860 0 0 0.18 0.18 {}
