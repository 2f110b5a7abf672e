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
C {ipin.sym} -400 -390 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=TRIM3}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=TRIM4}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=TRIM5}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MCT l=8u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l51 lab=NC}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 920 30 0 0 {name=l54 lab=CT}
T {MCT width sets the CTAT weight for a flat slope at the centre code} 840 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 1 {name=l57 lab=REF_ON}
C {lab_pin.sym} 920 500 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 920 470 0 0 {name=l59 lab=SC}
C {lab_pin.sym} 920 530 0 0 {name=l60 lab=VSS}
T {PTAT resistor R1 and its trim groups} 1400 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=R1F[99:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lR1Ft lab=R2,R1F[99:1]}
C {lab_pin.sym} 1400 280 0 0 {name=lR1Fu lab=R1F[99:1],R1T6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MR1_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=lMR1_5g lab=VDD}
C {lab_pin.sym} 1620 450 0 0 {name=lMR1_5b lab=VSS}
C {lab_pin.sym} 1620 420 0 0 {name=lMR1_5t lab=R1T6}
C {lab_pin.sym} 1620 480 0 0 {name=lMR1_5u lab=R1G5[31]}
C {sg13g2_pr/rppd.sym} 1620 580 0 0 {name=R1U5[31:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 550 0 0 {name=lR1U5t lab=R1G5[31:0]}
C {lab_pin.sym} 1620 610 0 0 {name=lR1U5u lab=R1G5[30:0],R1T5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MB1_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=lMB1_5g lab=B5}
C {lab_pin.sym} 1620 750 0 0 {name=lMB1_5b lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=lMB1_5t lab=R1T6}
C {lab_pin.sym} 1620 780 0 0 {name=lMB1_5u lab=R1T5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MR1_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 1 {name=lMR1_4g lab=VDD}
C {lab_pin.sym} 1820 450 0 0 {name=lMR1_4b lab=VSS}
C {lab_pin.sym} 1820 420 0 0 {name=lMR1_4t lab=R1T5}
C {lab_pin.sym} 1820 480 0 0 {name=lMR1_4u lab=R1G4[15]}
C {sg13g2_pr/rppd.sym} 1820 580 0 0 {name=R1U4[15:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 550 0 0 {name=lR1U4t lab=R1G4[15:0]}
C {lab_pin.sym} 1820 610 0 0 {name=lR1U4u lab=R1G4[14:0],R1T4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MB1_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=lMB1_4g lab=TRIM4}
C {lab_pin.sym} 1820 750 0 0 {name=lMB1_4b lab=VSS}
C {lab_pin.sym} 1820 720 0 0 {name=lMB1_4t lab=R1T5}
C {lab_pin.sym} 1820 780 0 0 {name=lMB1_4u lab=R1T4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MR1_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 450 0 1 {name=lMR1_3g lab=VDD}
C {lab_pin.sym} 2020 450 0 0 {name=lMR1_3b lab=VSS}
C {lab_pin.sym} 2020 420 0 0 {name=lMR1_3t lab=R1T4}
C {lab_pin.sym} 2020 480 0 0 {name=lMR1_3u lab=R1G3[7]}
C {sg13g2_pr/rppd.sym} 2020 580 0 0 {name=R1U3[7:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 550 0 0 {name=lR1U3t lab=R1G3[7:0]}
C {lab_pin.sym} 2020 610 0 0 {name=lR1U3u lab=R1G3[6:0],R1T3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MB1_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 1 {name=lMB1_3g lab=TRIM3}
C {lab_pin.sym} 2020 750 0 0 {name=lMB1_3b lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=lMB1_3t lab=R1T4}
C {lab_pin.sym} 2020 780 0 0 {name=lMB1_3u lab=R1T3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MR1_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 450 0 1 {name=lMR1_2g lab=VDD}
C {lab_pin.sym} 2220 450 0 0 {name=lMR1_2b lab=VSS}
C {lab_pin.sym} 2220 420 0 0 {name=lMR1_2t lab=R1T3}
C {lab_pin.sym} 2220 480 0 0 {name=lMR1_2u lab=R1G2[3]}
C {sg13g2_pr/rppd.sym} 2220 580 0 0 {name=R1U2[3:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 550 0 0 {name=lR1U2t lab=R1G2[3:0]}
C {lab_pin.sym} 2220 610 0 0 {name=lR1U2u lab=R1G2[2:0],R1T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=MB1_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 750 0 1 {name=lMB1_2g lab=TRIM2}
C {lab_pin.sym} 2220 750 0 0 {name=lMB1_2b lab=VSS}
C {lab_pin.sym} 2220 720 0 0 {name=lMB1_2t lab=R1T3}
C {lab_pin.sym} 2220 780 0 0 {name=lMB1_2u lab=R1T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 450 0 0 {name=MR1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 450 0 1 {name=lMR1_1g lab=VDD}
C {lab_pin.sym} 2420 450 0 0 {name=lMR1_1b lab=VSS}
C {lab_pin.sym} 2420 420 0 0 {name=lMR1_1t lab=R1T2}
C {lab_pin.sym} 2420 480 0 0 {name=lMR1_1u lab=R1G1[1]}
C {sg13g2_pr/rppd.sym} 2420 580 0 0 {name=R1U1[1:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 550 0 0 {name=lR1U1t lab=R1G1[1:0]}
C {lab_pin.sym} 2420 610 0 0 {name=lR1U1u lab=R1G1[0],R1T1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MB1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 750 0 1 {name=lMB1_1g lab=TRIM1}
C {lab_pin.sym} 2420 750 0 0 {name=lMB1_1b lab=VSS}
C {lab_pin.sym} 2420 720 0 0 {name=lMB1_1t lab=R1T2}
C {lab_pin.sym} 2420 780 0 0 {name=lMB1_1u lab=R1T1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 450 0 0 {name=MR1_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 450 0 1 {name=lMR1_0g lab=VDD}
C {lab_pin.sym} 2620 450 0 0 {name=lMR1_0b lab=VSS}
C {lab_pin.sym} 2620 420 0 0 {name=lMR1_0t lab=R1T1}
C {lab_pin.sym} 2620 480 0 0 {name=lMR1_0u lab=R1G0}
C {sg13g2_pr/rppd.sym} 2620 580 0 0 {name=R1U0 w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 550 0 0 {name=lR1U0t lab=R1G0}
C {lab_pin.sym} 2620 610 0 0 {name=lR1U0u lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 750 0 0 {name=MB1_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 750 0 1 {name=lMB1_0g lab=TRIM0}
C {lab_pin.sym} 2620 750 0 0 {name=lMB1_0b lab=VSS}
C {lab_pin.sym} 2620 720 0 0 {name=lMB1_0t lab=R1T1}
C {lab_pin.sym} 2620 780 0 0 {name=lMB1_0u lab=S2}
T {100 fixed strips and 63 in groups of 1 to 32, every strip 0.5 um by 3.37 um,} 1380 800 0 0 0.18 0.18 {}
T {so the heads take the same share of the slope at every code} 1380 820 0 0 0.18 0.18 {}
T {MR replicas put one switch in every group path, bypassed or not} 1380 840 0 0 0.18 0.18 {}
T {W = 4 um keeps a switch under a tenth of a strip at slow} 1380 860 0 0 0.18 0.18 {}
T {CTAT resistor RC and its trim groups} 1400 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 1150 0 0 {name=RCF[199:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1120 0 0 {name=lRCFt lab=CT,RCF[199:1]}
C {lab_pin.sym} 1400 1180 0 0 {name=lRCFu lab=RCF[199:1],RCT6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MRC_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1350 0 1 {name=lMRC_5g lab=VDD}
C {lab_pin.sym} 1620 1350 0 0 {name=lMRC_5b lab=VSS}
C {lab_pin.sym} 1620 1320 0 0 {name=lMRC_5t lab=RCT6}
C {lab_pin.sym} 1620 1380 0 0 {name=lMRC_5u lab=RCG5[63]}
C {sg13g2_pr/rppd.sym} 1620 1480 0 0 {name=RCU5[63:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 1450 0 0 {name=lRCU5t lab=RCG5[63:0]}
C {lab_pin.sym} 1620 1510 0 0 {name=lRCU5u lab=RCG5[62:0],RCT5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1650 0 0 {name=MBC_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=lMBC_5g lab=B5}
C {lab_pin.sym} 1620 1650 0 0 {name=lMBC_5b lab=VSS}
C {lab_pin.sym} 1620 1620 0 0 {name=lMBC_5t lab=RCT6}
C {lab_pin.sym} 1620 1680 0 0 {name=lMBC_5u lab=RCT5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=MRC_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1350 0 1 {name=lMRC_4g lab=VDD}
C {lab_pin.sym} 1820 1350 0 0 {name=lMRC_4b lab=VSS}
C {lab_pin.sym} 1820 1320 0 0 {name=lMRC_4t lab=RCT5}
C {lab_pin.sym} 1820 1380 0 0 {name=lMRC_4u lab=RCG4[31]}
C {sg13g2_pr/rppd.sym} 1820 1480 0 0 {name=RCU4[31:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1450 0 0 {name=lRCU4t lab=RCG4[31:0]}
C {lab_pin.sym} 1820 1510 0 0 {name=lRCU4u lab=RCG4[30:0],RCT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1650 0 0 {name=MBC_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 1 {name=lMBC_4g lab=TRIM4}
C {lab_pin.sym} 1820 1650 0 0 {name=lMBC_4b lab=VSS}
C {lab_pin.sym} 1820 1620 0 0 {name=lMBC_4t lab=RCT5}
C {lab_pin.sym} 1820 1680 0 0 {name=lMBC_4u lab=RCT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=MRC_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1350 0 1 {name=lMRC_3g lab=VDD}
C {lab_pin.sym} 2020 1350 0 0 {name=lMRC_3b lab=VSS}
C {lab_pin.sym} 2020 1320 0 0 {name=lMRC_3t lab=RCT4}
C {lab_pin.sym} 2020 1380 0 0 {name=lMRC_3u lab=RCG3[15]}
C {sg13g2_pr/rppd.sym} 2020 1480 0 0 {name=RCU3[15:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1450 0 0 {name=lRCU3t lab=RCG3[15:0]}
C {lab_pin.sym} 2020 1510 0 0 {name=lRCU3u lab=RCG3[14:0],RCT3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1650 0 0 {name=MBC_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1650 0 1 {name=lMBC_3g lab=TRIM3}
C {lab_pin.sym} 2020 1650 0 0 {name=lMBC_3b lab=VSS}
C {lab_pin.sym} 2020 1620 0 0 {name=lMBC_3t lab=RCT4}
C {lab_pin.sym} 2020 1680 0 0 {name=lMBC_3u lab=RCT3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1350 0 0 {name=MRC_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1350 0 1 {name=lMRC_2g lab=VDD}
C {lab_pin.sym} 2220 1350 0 0 {name=lMRC_2b lab=VSS}
C {lab_pin.sym} 2220 1320 0 0 {name=lMRC_2t lab=RCT3}
C {lab_pin.sym} 2220 1380 0 0 {name=lMRC_2u lab=RCG2[7]}
C {sg13g2_pr/rppd.sym} 2220 1480 0 0 {name=RCU2[7:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 1450 0 0 {name=lRCU2t lab=RCG2[7:0]}
C {lab_pin.sym} 2220 1510 0 0 {name=lRCU2u lab=RCG2[6:0],RCT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1650 0 0 {name=MBC_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1650 0 1 {name=lMBC_2g lab=TRIM2}
C {lab_pin.sym} 2220 1650 0 0 {name=lMBC_2b lab=VSS}
C {lab_pin.sym} 2220 1620 0 0 {name=lMBC_2t lab=RCT3}
C {lab_pin.sym} 2220 1680 0 0 {name=lMBC_2u lab=RCT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1350 0 0 {name=MRC_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1350 0 1 {name=lMRC_1g lab=VDD}
C {lab_pin.sym} 2420 1350 0 0 {name=lMRC_1b lab=VSS}
C {lab_pin.sym} 2420 1320 0 0 {name=lMRC_1t lab=RCT2}
C {lab_pin.sym} 2420 1380 0 0 {name=lMRC_1u lab=RCG1[3]}
C {sg13g2_pr/rppd.sym} 2420 1480 0 0 {name=RCU1[3:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 1450 0 0 {name=lRCU1t lab=RCG1[3:0]}
C {lab_pin.sym} 2420 1510 0 0 {name=lRCU1u lab=RCG1[2:0],RCT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1650 0 0 {name=MBC_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1650 0 1 {name=lMBC_1g lab=TRIM1}
C {lab_pin.sym} 2420 1650 0 0 {name=lMBC_1b lab=VSS}
C {lab_pin.sym} 2420 1620 0 0 {name=lMBC_1t lab=RCT2}
C {lab_pin.sym} 2420 1680 0 0 {name=lMBC_1u lab=RCT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1350 0 0 {name=MRC_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1350 0 1 {name=lMRC_0g lab=VDD}
C {lab_pin.sym} 2620 1350 0 0 {name=lMRC_0b lab=VSS}
C {lab_pin.sym} 2620 1320 0 0 {name=lMRC_0t lab=RCT1}
C {lab_pin.sym} 2620 1380 0 0 {name=lMRC_0u lab=RCG0[1]}
C {sg13g2_pr/rppd.sym} 2620 1480 0 0 {name=RCU0[1:0] w=0.5e-6 l=3.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 1450 0 0 {name=lRCU0t lab=RCG0[1:0]}
C {lab_pin.sym} 2620 1510 0 0 {name=lRCU0u lab=RCG0[0],SC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1650 0 0 {name=MBC_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1650 0 1 {name=lMBC_0g lab=TRIM0}
C {lab_pin.sym} 2620 1650 0 0 {name=lMBC_0b lab=VSS}
C {lab_pin.sym} 2620 1620 0 0 {name=lMBC_0t lab=RCT1}
C {lab_pin.sym} 2620 1680 0 0 {name=lMBC_0u lab=SC}
T {the same strip, two to each unit, so RC and R1 move by one ratio} 1380 1700 0 0 0.18 0.18 {}
T {trim decode} 900 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1150 0 0 {name=MPT5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1150 0 1 {name=lMPT5g lab=TRIM5}
C {lab_pin.sym} 920 1150 0 0 {name=lMPT5b lab=VDD}
C {lab_pin.sym} 920 1120 0 0 {name=lMPT5t lab=VDD}
C {lab_pin.sym} 920 1180 0 0 {name=lMPT5u lab=B5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNT5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 1 {name=lMNT5g lab=TRIM5}
C {lab_pin.sym} 920 1300 0 0 {name=lMNT5b lab=VSS}
C {lab_pin.sym} 920 1270 0 0 {name=lMNT5t lab=B5}
C {lab_pin.sym} 920 1330 0 0 {name=lMNT5u lab=VSS}
T {TRIM5 inverted, so 000000 is the centre code} 840 1360 0 0 0.18 0.18 {}
