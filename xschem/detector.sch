v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=RX}
C {opin.sym} -400 40 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=IDET}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
T {MIP: EN inverter, static CMOS} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
T {MIN: EN inverter} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l8 lab=IDET}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=NBD}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {MSW: passes IDET while EN is high, opens it while low} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l12 lab=NBD}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l15 lab=VSS}
T {MPD: grounds the mirror gates while EN is low} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MDIO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 lab=NBD}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=NBD}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=VSS}
T {MDIO: IDET diode, 20 uA, reference of every tail} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l20 lab=G1}
C {lab_pin.sym} 1500 30 0 0 {name=l21 lab=RX}
T {CC1: 0.15 pF against about 13 fF at G1, divider 0.92, bottom plate on RX} 1440 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l22 lab=G2}
C {lab_pin.sym} 0 330 0 0 {name=l23 lab=VSS}
T {CC2: same load on the undriven gate} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CC3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l24 lab=G3}
C {lab_pin.sym} 300 330 0 0 {name=l25 lab=VSS}
T {CC3: replica pair, same load} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CC4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l26 lab=G4}
C {lab_pin.sym} 600 330 0 0 {name=l27 lab=VSS}
T {CC4: replica pair, same load} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RG1 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l28 lab=VB}
C {lab_pin.sym} 900 330 0 0 {name=l29 lab=G1}
T {RG1: 50 kohm gate bias, far above the 0.4 kohm of CC1 at 2.45 GHz} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RG2 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l30 lab=VB}
C {lab_pin.sym} 1200 330 0 0 {name=l31 lab=G2}
T {RG2: 50 kohm gate bias} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RG3 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l32 lab=VB}
C {lab_pin.sym} 1500 330 0 0 {name=l33 lab=G3}
T {RG3: 50 kohm gate bias} 1440 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RG4 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l34 lab=VB}
C {lab_pin.sym} 0 630 0 0 {name=l35 lab=G4}
T {RG4: 50 kohm gate bias} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RV1 w=0.5u l=38.57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l36 lab=VBT}
C {lab_pin.sym} 300 630 0 0 {name=l37 lab=VB}
T {RV1: 20 kohm, VB = 0.9 VDD keeps the readout pair saturated at ss_hot} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RV2 w=0.5u l=349.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l38 lab=VB}
C {lab_pin.sym} 600 630 0 0 {name=l39 lab=VBS}
T {RV2: 180 kohm lower arm, 6 uA} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l40 lab=VBS}
C {lab_pin.sym} 880 600 0 1 {name=l41 lab=EN}
C {lab_pin.sym} 920 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l43 lab=VSS}
T {MVB: opens the VB divider while EN is low} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CVB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l44 lab=VB}
C {lab_pin.sym} 1200 630 0 0 {name=l45 lab=VSS}
T {CVB: 0.5 pF, keeps RF off the undriven gates} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1480 600 0 1 {name=l47 lab=G1}
C {lab_pin.sym} 1520 630 0 0 {name=l48 lab=SP}
C {lab_pin.sym} 1520 600 0 0 {name=l49 lab=VSS}
T {MD1: driven device, 1 uA, gm/ID about 28 per volt} 1440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 900 0 1 {name=l51 lab=G2}
C {lab_pin.sym} 20 930 0 0 {name=l52 lab=SP}
C {lab_pin.sym} 20 900 0 0 {name=l53 lab=VSS}
T {MD2: undriven device of the pair} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 280 900 0 1 {name=l55 lab=G3}
C {lab_pin.sym} 320 930 0 0 {name=l56 lab=SR}
C {lab_pin.sym} 320 900 0 0 {name=l57 lab=VSS}
T {MR1: replica pair} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MR2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 580 900 0 1 {name=l59 lab=G4}
C {lab_pin.sym} 620 930 0 0 {name=l60 lab=SR}
C {lab_pin.sym} 620 900 0 0 {name=l61 lab=VSS}
T {MR2: replica pair} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MT1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l62 lab=SP}
C {lab_pin.sym} 880 900 0 1 {name=l63 lab=NBD}
C {lab_pin.sym} 920 930 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l65 lab=VSS}
T {MT1: 2 uA tail, MDIO / 10} 840 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MT2 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l66 lab=SR}
C {lab_pin.sym} 1180 900 0 1 {name=l67 lab=NBD}
C {lab_pin.sym} 1220 930 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l69 lab=VSS}
T {MT2: 2 uA replica tail} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l70 lab=SP}
C {lab_pin.sym} 1500 930 0 0 {name=l71 lab=VSS}
T {CSP: 0.2 pF, filters the 4.9 GHz ripple on SP} 1440 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CSR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l72 lab=SR}
C {lab_pin.sym} 0 1230 0 0 {name=l73 lab=VSS}
T {CSR: 0.2 pF, matches SP} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MO1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l74 lab=PA1}
C {lab_pin.sym} 280 1200 0 1 {name=l75 lab=SP}
C {lab_pin.sym} 320 1230 0 0 {name=l76 lab=TO}
C {lab_pin.sym} 320 1200 0 0 {name=l77 lab=VSS}
T {MO1: readout pair, 8 uA each, gm/ID about 22 per volt} 240 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MO2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l78 lab=PA2}
C {lab_pin.sym} 580 1200 0 1 {name=l79 lab=SR}
C {lab_pin.sym} 620 1230 0 0 {name=l80 lab=TO}
C {lab_pin.sym} 620 1200 0 0 {name=l81 lab=VSS}
T {MO2: readout pair} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MTO l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l82 lab=TO}
C {lab_pin.sym} 880 1200 0 1 {name=l83 lab=NBD}
C {lab_pin.sym} 920 1230 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l85 lab=VSS}
T {MTO: 16 uA readout tail} 840 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPA1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l86 lab=PA1}
C {lab_pin.sym} 1180 1200 0 1 {name=l87 lab=PA1}
C {lab_pin.sym} 1220 1170 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l89 lab=VDD}
T {MPA1: wide for a low VSG, keeps MO1 saturated} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPA2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l90 lab=PA2}
C {lab_pin.sym} 1480 1200 0 1 {name=l91 lab=PA2}
C {lab_pin.sym} 1520 1170 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1520 1200 0 0 {name=l93 lab=VDD}
T {MPA2: wide for a low VSG, keeps MO2 saturated} 1440 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPO1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l94 lab=DET}
C {lab_pin.sym} -20 1500 0 1 {name=l95 lab=PA1}
C {lab_pin.sym} 20 1470 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l97 lab=VDD}
T {MPO1: 4 x MPA1 into DET} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPO2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l98 lab=NM}
C {lab_pin.sym} 280 1500 0 1 {name=l99 lab=PA2}
C {lab_pin.sym} 320 1470 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 320 1500 0 0 {name=l101 lab=VDD}
T {MPO2: 1 x MPA2 into NM} 240 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l102 lab=NM}
C {lab_pin.sym} 580 1500 0 1 {name=l103 lab=NM}
C {lab_pin.sym} 620 1530 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l105 lab=VSS}
T {MNM: nMOS diode for the MO2 side} 540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNO l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l106 lab=DET}
C {lab_pin.sym} 880 1500 0 1 {name=l107 lab=NM}
C {lab_pin.sym} 920 1530 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=l109 lab=VSS}
T {MNO: 4 x MNM out of DET} 840 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l110 lab=VT}
C {lab_pin.sym} 1180 1500 0 1 {name=l111 lab=ENB}
C {lab_pin.sym} 1220 1470 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 1220 1500 0 0 {name=l113 lab=VDD}
T {MEN: opens the load divider while EN is low} 1140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RA w=0.5u l=291.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l114 lab=VT}
C {lab_pin.sym} 1500 1530 0 0 {name=l115 lab=DET}
T {RA: 150 kohm upper arm, DET sits near VDD/2} 1440 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RB w=0.5u l=291.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l116 lab=DET}
C {lab_pin.sym} 0 1830 0 0 {name=l117 lab=VSS}
T {RB: 150 kohm lower arm, 71 kohm with the pad gives 75 ns} -60 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CWRX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l118 lab=RX}
C {lab_pin.sym} 300 1830 0 0 {name=l119 lab=VSS}
T {CWRX: RX wire and the CC1 bottom plate} 240 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CWG1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l120 lab=G1}
C {lab_pin.sym} 600 1830 0 0 {name=l121 lab=VSS}
T {CWG1: G1 wire} 540 1860 0 0 0.15 0.15 {}
T {While EN is low every node below is held, so the disabled detector has no floating node and draws no current.} -60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MVT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l_mvt_d lab=VBT}
C {lab_pin.sym} -20 2100 0 1 {name=l_mvt_g lab=ENB}
C {lab_pin.sym} 20 2070 0 0 {name=l_mvt_s lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l_mvt_b lab=VDD}
T {MVT: opens the VB divider's top while EN is low, 0.3 kohm on against RV1} -60 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MVBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l_mvbd_d lab=VB}
C {lab_pin.sym} 280 2100 0 1 {name=l_mvbd_g lab=ENB}
C {lab_pin.sym} 320 2130 0 0 {name=l_mvbd_s lab=VSS}
C {lab_pin.sym} 320 2100 0 0 {name=l_mvbd_b lab=VSS}
T {MVBD: holds VB and the pair gates low while EN is low} 240 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MSPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l_mspd_d lab=SP}
C {lab_pin.sym} 580 2100 0 1 {name=l_mspd_g lab=ENB}
C {lab_pin.sym} 620 2130 0 0 {name=l_mspd_s lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l_mspd_b lab=VSS}
T {MSPD: holds SP low while EN is low} 540 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MSRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l_msrd_d lab=SR}
C {lab_pin.sym} 880 2100 0 1 {name=l_msrd_g lab=ENB}
C {lab_pin.sym} 920 2130 0 0 {name=l_msrd_s lab=VSS}
C {lab_pin.sym} 920 2100 0 0 {name=l_msrd_b lab=VSS}
T {MSRD: holds SR low, as MSPD} 840 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MTOD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l_mtod_d lab=TO}
C {lab_pin.sym} 1180 2100 0 1 {name=l_mtod_g lab=ENB}
C {lab_pin.sym} 1220 2130 0 0 {name=l_mtod_s lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l_mtod_b lab=VSS}
T {MTOD: holds the readout tail node low while EN is low} 1140 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MNMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l_mnmd_d lab=NM}
C {lab_pin.sym} 1480 2100 0 1 {name=l_mnmd_g lab=ENB}
C {lab_pin.sym} 1520 2130 0 0 {name=l_mnmd_s lab=VSS}
C {lab_pin.sym} 1520 2100 0 0 {name=l_mnmd_b lab=VSS}
T {MNMD: holds NM and MNO's gate low while EN is low} 1440 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l_mpu1_d lab=PA1}
C {lab_pin.sym} -20 2400 0 1 {name=l_mpu1_g lab=EN}
C {lab_pin.sym} 20 2370 0 0 {name=l_mpu1_s lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l_mpu1_b lab=VDD}
T {MPU1: holds PA1 at VDD, so MPO1 is off, while EN is low} -60 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=l_mpu2_d lab=PA2}
C {lab_pin.sym} 280 2400 0 1 {name=l_mpu2_g lab=EN}
C {lab_pin.sym} 320 2370 0 0 {name=l_mpu2_s lab=VDD}
C {lab_pin.sym} 320 2400 0 0 {name=l_mpu2_b lab=VDD}
T {MPU2: holds PA2 at VDD, as MPU1} 240 2460 0 0 0.15 0.15 {}
