v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p0 lab=VGCG}
C {opin.sym} -400 40 0 0 {name=p1 lab=IGYR}
C {opin.sym} -400 80 0 0 {name=p2 lab=IBUF}
C {opin.sym} -400 120 0 0 {name=p3 lab=IDET}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=NB}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {M1: unit nMOS of the constant-gm pair, long for matching} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=PB}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=NR}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
T {M2: four units, K = 4 against M1} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB w=0.5u l=10.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=NR}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=VSS}
T {RB: 5.8 kohm sets 20 uA at tt, gm of M1 about 1/RB} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 880 0 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 920 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l13 lab=VDD}
T {M3: pMOS diode of the loop, l = 1u for mirror accuracy} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1180 0 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l17 lab=VDD}
T {M4: mirrors M3 into M1} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l18 lab=IGYR}
C {lab_pin.sym} 1480 0 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l21 lab=VDD}
T {M5: IGYR, 20 uA copy of the loop current} 1440 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=IBUF}
C {lab_pin.sym} -20 300 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l25 lab=VDD}
T {M6: IBUF, 20 uA copy} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l26 lab=IDET}
C {lab_pin.sym} 280 300 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 320 270 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l29 lab=VDD}
T {M7: IDET, 20 uA copy} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 580 300 0 1 {name=l31 lab=S}
C {lab_pin.sym} 620 330 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 620 300 0 0 {name=l33 lab=VSS}
T {MS1: injects PB to NB while S is high, off with S low} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l34 lab=S}
C {lab_pin.sym} 880 300 0 1 {name=l35 lab=NB}
C {lab_pin.sym} 920 330 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l37 lab=VSS}
T {MSN: clears S once NB carries the loop current} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=S}
C {lab_pin.sym} 1180 300 0 1 {name=l39 lab=Q}
C {lab_pin.sym} 1220 270 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l41 lab=VDD}
T {MSP: weak pull-up of S, loses to MSN} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1480 300 0 1 {name=l43 lab=PB}
C {lab_pin.sym} 1520 270 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1520 300 0 0 {name=l45 lab=VDD}
T {MQ: raises Q once the loop conducts} 1440 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MQN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l46 lab=Q}
C {lab_pin.sym} -20 600 0 1 {name=l47 lab=S}
C {lab_pin.sym} 20 630 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l49 lab=VSS}
T {MQN: holds Q low while S is high} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 300 630 0 0 {name=l51 lab=S}
T {CS: 0.1 pF, lifts S with a fast supply ramp} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CQ model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l52 lab=Q}
C {lab_pin.sym} 600 630 0 0 {name=l53 lab=VSS}
T {CQ: 0.1 pF, holds Q low with a fast supply ramp} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RD1 w=0.5u l=165.54u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l55 lab=VR}
T {RD1: 85 kohm, upper arm of VR = 0.19 VDD, so the CG drops about 0.5 V on its feed} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RD2 w=0.5u l=38.57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l56 lab=VR}
C {lab_pin.sym} 1200 630 0 0 {name=l57 lab=VSS}
T {RD2: 20 kohm, lower arm, 11 uA in the divider} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l58 lab=CS}
C {lab_pin.sym} 1480 600 0 1 {name=l59 lab=PB}
C {lab_pin.sym} 1520 570 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l61 lab=VDD}
T {MT: 10 uA tail, half of M3} 1440 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l62 lab=NA}
C {lab_pin.sym} -20 900 0 1 {name=l63 lab=VR}
C {lab_pin.sym} 20 870 0 0 {name=l64 lab=CS}
C {lab_pin.sym} 20 900 0 0 {name=l65 lab=VDD}
T {MA: input pair, pMOS for a common mode near 0.17 V} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l66 lab=OUT}
C {lab_pin.sym} 280 900 0 1 {name=l67 lab=VS}
C {lab_pin.sym} 320 870 0 0 {name=l68 lab=CS}
C {lab_pin.sym} 320 900 0 0 {name=l69 lab=VDD}
T {MB: input pair, senses VS} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MLA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 580 900 0 1 {name=l71 lab=NA}
C {lab_pin.sym} 620 930 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l73 lab=VSS}
T {MLA: mirror load, long for gain and low offset} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MLB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l74 lab=OUT}
C {lab_pin.sym} 880 900 0 1 {name=l75 lab=NA}
C {lab_pin.sym} 920 930 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l77 lab=VSS}
T {MLB: mirror load output} 840 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 1200 930 0 0 {name=l79 lab=VSS}
T {CC: 0.5 pF dominant pole, holds OUT and so the replica off at power-up} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN2 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l80 lab=PV}
C {lab_pin.sym} 1480 900 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1520 930 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l83 lab=VSS}
T {MN2: second stage, same current density as MLA so OUT sits at NA} 1440 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l84 lab=PV}
C {lab_pin.sym} -20 1200 0 1 {name=l85 lab=PV}
C {lab_pin.sym} 20 1170 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l87 lab=VDD}
T {MPD: diode for MP and MPR} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l88 lab=D}
C {lab_pin.sym} 280 1200 0 1 {name=l89 lab=PV}
C {lab_pin.sym} 320 1170 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 320 1200 0 0 {name=l91 lab=VDD}
T {MP: loop copy of the replica current} 240 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MD l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l92 lab=D}
C {lab_pin.sym} 580 1200 0 1 {name=l93 lab=D}
C {lab_pin.sym} 620 1230 0 0 {name=l94 lab=VS}
C {lab_pin.sym} 620 1200 0 0 {name=l95 lab=VSS}
T {MD: dummy CG finger, gives MP the drain voltage of MPR} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RV w=0.5u l=29.31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l96 lab=VS}
C {lab_pin.sym} 900 1230 0 0 {name=l97 lab=VSS}
T {RV: 15.2 kohm = 80 x the 190 ohm CG source resistor, VS is forced to VR} 840 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l98 lab=VGCG}
C {lab_pin.sym} 1180 1200 0 1 {name=l99 lab=PV}
C {lab_pin.sym} 1220 1170 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l101 lab=VDD}
T {MPR: replica current I_CG/40} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MR l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l102 lab=VGCG}
C {lab_pin.sym} 1480 1200 0 1 {name=l103 lab=VGCG}
C {lab_pin.sym} 1520 1230 0 0 {name=l104 lab=RS}
C {lab_pin.sym} 1520 1200 0 0 {name=l105 lab=VSS}
T {MR: one finger of the CG device, diode} 1440 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RR w=0.5u l=29.31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l106 lab=RS}
C {lab_pin.sym} 0 1530 0 0 {name=l107 lab=VSS}
T {RR: 15.2 kohm = 80 x the CG source resistor, as the CG has 80 fingers} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l108 lab=VGCG}
C {lab_pin.sym} 300 1530 0 0 {name=l109 lab=VSS}
T {CD: 2 pF, holds the CG gate at RF} 240 1560 0 0 0.15 0.15 {}
