v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/draw_leaves.py} -400 -120 0 0 0.2 0.2 {}
C {opin.sym} -400 0 0 0 {name=p0 lab=VGCG}
C {opin.sym} -400 40 0 0 {name=p1 lab=ICG}
C {opin.sym} -400 80 0 0 {name=p2 lab=IGM}
C {opin.sym} -400 120 0 0 {name=p3 lab=IGYR}
C {opin.sym} -400 160 0 0 {name=p4 lab=IBUF}
C {opin.sym} -400 200 0 0 {name=p5 lab=IDET}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=NB}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {M1: unit nMOS, long for matching} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=PB}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=NR}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
T {M2: four units, K = 4} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB w=0.5e-6 l=10.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=NR}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=VSS}
T {RB: 5.8 kohm, 20 uA at tt} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 880 0 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 920 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l13 lab=VDD}
T {M3: pMOS diode of the loop} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1180 0 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l17 lab=VDD}
T {M4: mirrors M3 into M1} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=IGYR}
C {lab_pin.sym} -20 300 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 20 270 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l21 lab=VDD}
T {M5: IGYR, 20 uA} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l22 lab=IBUF}
C {lab_pin.sym} 280 300 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 320 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l25 lab=VDD}
T {M6: IBUF, 20 uA} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=IDET}
C {lab_pin.sym} 580 300 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 620 270 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l29 lab=VDD}
T {M7: IDET, 20 uA} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l30 lab=IGM}
C {lab_pin.sym} 880 300 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 920 270 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l33 lab=VDD}
T {M8: IGM, 20 uA for gm_t and gm_c} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1180 300 0 1 {name=l35 lab=S}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 1220 300 0 0 {name=l37 lab=VSS}
T {MS1: injects PB to NB while S is high} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l38 lab=S}
C {lab_pin.sym} -20 600 0 1 {name=l39 lab=NB}
C {lab_pin.sym} 20 630 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l41 lab=VSS}
T {MSN: clears S once NB carries the loop current} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MSP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l42 lab=S}
C {lab_pin.sym} 280 600 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 320 570 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l45 lab=VDD}
T {MSP: weak pull-up of S, loses to MSN} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 580 600 0 1 {name=l47 lab=PB}
C {lab_pin.sym} 620 570 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l49 lab=VDD}
T {MQ: raises Q once the loop conducts} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MQN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 880 600 0 1 {name=l51 lab=S}
C {lab_pin.sym} 920 630 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l53 lab=VSS}
T {MQN: holds Q low while S is high} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l55 lab=S}
T {CS: 0.1 pF, lifts S with a fast supply ramp} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CQ model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l56 lab=Q}
C {lab_pin.sym} 0 930 0 0 {name=l57 lab=VSS}
T {CQ: 0.1 pF, holds Q low with a fast supply ramp} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=RD1 w=0.5e-6 l=165.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 300 930 0 0 {name=l59 lab=VR}
T {RD1: 85 kohm, VR = 0.19 VDD} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RD2 w=0.5e-6 l=38.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l60 lab=VR}
C {lab_pin.sym} 600 930 0 0 {name=l61 lab=VSS}
T {RD2: 20 kohm} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l62 lab=CS}
C {lab_pin.sym} 880 900 0 1 {name=l63 lab=PB}
C {lab_pin.sym} 920 870 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 920 900 0 0 {name=l65 lab=VDD}
T {MT: 10 uA tail} 840 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l66 lab=NA}
C {lab_pin.sym} 1180 900 0 1 {name=l67 lab=VR}
C {lab_pin.sym} 1220 870 0 0 {name=l68 lab=CS}
C {lab_pin.sym} 1220 900 0 0 {name=l69 lab=VDD}
T {MA: input pair, pMOS for a common mode near 0.23 V} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l70 lab=OUT}
C {lab_pin.sym} -20 1200 0 1 {name=l71 lab=VS}
C {lab_pin.sym} 20 1170 0 0 {name=l72 lab=CS}
C {lab_pin.sym} 20 1200 0 0 {name=l73 lab=VDD}
T {MB: senses VS} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MLA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l74 lab=NA}
C {lab_pin.sym} 280 1200 0 1 {name=l75 lab=NA}
C {lab_pin.sym} 320 1230 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l77 lab=VSS}
T {MLA: mirror load, long for gain and low offset} 240 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MLB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 580 1200 0 1 {name=l79 lab=NA}
C {lab_pin.sym} 620 1230 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l81 lab=VSS}
T {MLB: mirror load output} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 900 1230 0 0 {name=l83 lab=VSS}
T {CC: 0.5 pF dominant pole, holds the loop off at power-up} 840 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN2 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l84 lab=PV}
C {lab_pin.sym} 1180 1200 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1220 1230 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l87 lab=VSS}
T {MN2: second stage} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPD l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l88 lab=PV}
C {lab_pin.sym} -20 1500 0 1 {name=l89 lab=PV}
C {lab_pin.sym} 20 1470 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l91 lab=VDD}
T {MPD: diode of the ICG mirrors} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MP l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l92 lab=VS}
C {lab_pin.sym} 280 1500 0 1 {name=l93 lab=PV}
C {lab_pin.sym} 320 1470 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 320 1500 0 0 {name=l95 lab=VDD}
T {MP: loop copy into RV} 240 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RV w=0.5e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l96 lab=VS}
C {lab_pin.sym} 600 1530 0 0 {name=l97 lab=VSS}
T {RV: 6.1 kohm, ICG = 0.19 VDD / RV, 37 uA} 540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPI l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l98 lab=ICG}
C {lab_pin.sym} 880 1500 0 1 {name=l99 lab=PV}
C {lab_pin.sym} 920 1470 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 920 1500 0 0 {name=l101 lab=VDD}
T {MPI: ICG into the sink diode of lna_input} 840 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPR l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l102 lab=VGCG}
C {lab_pin.sym} 1180 1500 0 1 {name=l103 lab=PV}
C {lab_pin.sym} 1220 1470 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1220 1500 0 0 {name=l105 lab=VDD}
T {MPR: ICG into the replica CG finger} 1140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l106 lab=VGCG}
C {lab_pin.sym} -20 1800 0 1 {name=l107 lab=VGCG}
C {lab_pin.sym} 20 1830 0 0 {name=l108 lab=VT}
C {lab_pin.sym} 20 1800 0 0 {name=l109 lab=VSS}
T {MRC: one CG finger, diode} -60 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPS l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l110 lab=NSR}
C {lab_pin.sym} 280 1800 0 1 {name=l111 lab=PV}
C {lab_pin.sym} 320 1770 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 320 1800 0 0 {name=l113 lab=VDD}
T {MPS: ICG into the replica sink diode} 240 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MRD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l114 lab=NSR}
C {lab_pin.sym} 580 1800 0 1 {name=l115 lab=NSR}
C {lab_pin.sym} 620 1830 0 0 {name=l116 lab=SR1}
C {lab_pin.sym} 620 1800 0 0 {name=l117 lab=VSS}
T {MRD: one sink finger, diode} 540 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RR1 w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l118 lab=SR1}
C {lab_pin.sym} 900 1830 0 0 {name=l119 lab=VSS}
T {RR1: 1.5 kohm as RSD} 840 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MRS l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l120 lab=VT}
C {lab_pin.sym} 1180 1800 0 1 {name=l121 lab=NSR}
C {lab_pin.sym} 1220 1830 0 0 {name=l122 lab=SR2}
C {lab_pin.sym} 1220 1800 0 0 {name=l123 lab=VSS}
T {MRS: two sink fingers, take ICG from MRC and ICG from MF} 1140 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RR2 w=1e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l124 lab=SR2}
C {lab_pin.sym} 0 2130 0 0 {name=l125 lab=VSS}
T {RR2: 750 ohm, half of RR1} -60 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MF l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 280 2100 0 1 {name=l127 lab=NSR}
C {lab_pin.sym} 320 2130 0 0 {name=l128 lab=VT}
C {lab_pin.sym} 320 2100 0 0 {name=l129 lab=VT}
T {MF: follower in its own p-well, holds VT a little under the sink gate} 240 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l130 lab=VGCG}
C {lab_pin.sym} 600 2130 0 0 {name=l131 lab=VSS}
T {CD: 2 pF, holds the CG gate at RF} 540 2160 0 0 0.15 0.15 {}
