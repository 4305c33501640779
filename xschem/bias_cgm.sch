v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm: constant-gm core with start-up, ICG set by VDD over RV through an opamp loop, CG gate from a replica finger on its sink} 0 -620 0 0 0.25 0.25 {}
N 0 -500 3200 -500 {lab=VDD}
N 0 500 3200 500 {lab=VSS}
C {iopin.sym} 0 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 500 0 1 {name=p7 lab=VSS}
T {constant-gm core} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -380 0 1 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l1 lab=VDD}
T {M3: pMOS diode of the loop} -20 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l2 lab=VDD}
T {M4: mirrors M3 into M1} 340 -340 0 0 0.15 0.15 {}
N 120 -500 120 -410 {lab=VDD}
N 320 -500 320 -410 {lab=VDD}
N 160 -380 200 -380 {lab=PB}
N 200 -380 280 -380 {lab=PB}
N 200 -380 200 -330 {lab=PB}
N 200 -330 120 -330 {lab=PB}
N 120 -350 120 -330 {lab=PB}
N 120 -330 120 -270 {lab=PB}
C {lab_pin.sym} 200 -330 0 0 {name=l3 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -240 0 1 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -240 0 1 {name=l4 lab=VSS}
T {M2: four units, K = 4} -20 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -240 0 0 {name=l5 lab=VSS}
T {M1: unit nMOS, long for matching} 340 -230 0 0 0.15 0.15 {}
N 320 -350 320 -290 {lab=NB}
N 320 -290 320 -270 {lab=NB}
N 160 -240 240 -240 {lab=NB}
N 240 -240 280 -240 {lab=NB}
N 240 -240 240 -290 {lab=NB}
N 240 -290 320 -290 {lab=NB}
C {lab_pin.sym} 240 -290 0 1 {name=l6 lab=NB}
N 320 -210 320 500 {lab=VSS}
N 120 -210 120 -180 {lab=NR}
C {lab_pin.sym} 120 -180 0 1 {name=l7 lab=NR}
C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=RB w=0.5e-6 l=10.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB: 5.8 kohm, 20 uA at tt} 140 -160 0 0 0.15 0.15 {}
N 120 -120 120 500 {lab=VSS}
T {bias outputs, 20 uA each} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -380 0 1 {name=l8 lab=PB}
C {lab_pin.sym} 520 -380 0 0 {name=l9 lab=VDD}
N 520 -500 520 -410 {lab=VDD}
N 520 -350 520 -300 {lab=IGYR}
N 520 -300 560 -300 {lab=IGYR}
C {opin.sym} 560 -300 0 0 {name=p3 lab=IGYR}
T {M5: IGYR, 20 uA} 480 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -380 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -380 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 700 -380 0 0 {name=l11 lab=VDD}
N 700 -500 700 -410 {lab=VDD}
N 700 -350 700 -300 {lab=IBUF}
N 700 -300 740 -300 {lab=IBUF}
C {opin.sym} 740 -300 0 0 {name=p4 lab=IBUF}
T {M6: IBUF, 20 uA} 660 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -380 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -380 0 1 {name=l12 lab=PB}
C {lab_pin.sym} 880 -380 0 0 {name=l13 lab=VDD}
N 880 -500 880 -410 {lab=VDD}
N 880 -350 880 -300 {lab=IDET}
N 880 -300 920 -300 {lab=IDET}
C {opin.sym} 920 -300 0 0 {name=p5 lab=IDET}
T {M7: IDET, 20 uA} 840 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -380 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 1060 -380 0 0 {name=l15 lab=VDD}
N 1060 -500 1060 -410 {lab=VDD}
N 1060 -350 1060 -300 {lab=IGM}
N 1060 -300 1100 -300 {lab=IGM}
C {opin.sym} 1100 -300 0 0 {name=p2 lab=IGM}
T {M8: IGM, 20 uA for gm_t and gm_c} 1020 -260 0 0 0.15 0.15 {}
T {start-up} 1100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 1 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l16 lab=PB}
C {lab_pin.sym} 1120 30 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 1120 0 0 1 {name=l18 lab=VSS}
T {MS1: injects PB to NB while S is high} 1000 60 0 0 0.15 0.15 {}
N 1160 0 1320 0 {lab=S}
C {sg13g2_pr/cap_cmim.sym} 1240 -300 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {CS: 0.1 pF, lifts S with a fast supply ramp} 1100 -420 0 0 0.15 0.15 {}
N 1240 -500 1240 -330 {lab=VDD}
N 1240 -270 1240 -200 {lab=S}
N 1240 -200 1320 -200 {lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 1 {name=MSP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -300 0 1 {name=l19 lab=VDD}
T {MSP: weak pull-up of S, loses to MSN} 1330 -380 0 0 0.15 0.15 {}
N 1320 -500 1320 -330 {lab=VDD}
N 1320 -270 1320 -200 {lab=S}
N 1320 -200 1320 -100 {lab=S}
N 1320 -100 1320 0 {lab=S}
N 1320 0 1320 70 {lab=S}
C {lab_pin.sym} 1320 -100 0 1 {name=l20 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 1320 100 0 0 {name=l22 lab=VSS}
T {MSN: clears S once NB carries the loop current} 1160 160 0 0 0.15 0.15 {}
N 1320 130 1320 500 {lab=VSS}
N 1360 -300 1420 -300 {lab=Q}
N 1420 -300 1420 -240 {lab=Q}
N 1420 -240 1520 -240 {lab=Q}
N 1320 -100 1420 -100 {lab=S}
N 1420 -100 1420 100 {lab=S}
N 1420 100 1480 100 {lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 1520 -300 0 0 {name=l24 lab=VDD}
T {MQ: raises Q once the loop conducts} 1540 -360 0 0 0.15 0.15 {}
N 1520 -500 1520 -330 {lab=VDD}
N 1520 -270 1520 -240 {lab=Q}
N 1520 -240 1520 40 {lab=Q}
N 1520 40 1520 70 {lab=Q}
C {lab_pin.sym} 1520 -240 0 0 {name=l25 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MQN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 0 {name=l26 lab=VSS}
T {MQN: holds Q low while S is high} 1440 180 0 0 0.15 0.15 {}
N 1520 130 1520 500 {lab=VSS}
N 1520 40 1600 40 {lab=Q}
N 1600 40 1600 70 {lab=Q}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CQ model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {CQ: 0.1 pF, holds Q low with a fast supply ramp} 1440 220 0 0 0.15 0.15 {}
N 1600 130 1600 500 {lab=VSS}
T {ICG loop: VS = VR, ICG = 0.19 VDD / RV} 1760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RD1 w=0.5e-6 l=165.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD1: 85 kohm, VR = 0.19 VDD} 1680 -420 0 0 0.15 0.15 {}
N 1800 -500 1800 -330 {lab=VDD}
N 1800 -270 1800 -250 {lab=VR}
N 1800 -250 1800 170 {lab=VR}
N 1800 -250 1900 -250 {lab=VR}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RD2 w=0.5e-6 l=38.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD2: 20 kohm} 1700 250 0 0 0.15 0.15 {}
N 1800 230 1800 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -380 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -380 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 2020 -380 0 0 {name=l28 lab=VDD}
T {MT: 10 uA tail} 2060 -420 0 0 0.15 0.15 {}
N 2020 -500 2020 -410 {lab=VDD}
N 2020 -350 2020 -310 {lab=CS}
N 1940 -310 2020 -310 {lab=CS}
N 2020 -310 2080 -310 {lab=CS}
N 1940 -310 1940 -280 {lab=CS}
N 2080 -310 2080 -280 {lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -250 0 0 {name=MA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -250 0 0 {name=l29 lab=VDD}
T {MA: input pair, pMOS for a common mode near 0.23 V} 1830 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 1 {name=MB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -250 0 1 {name=l30 lab=VDD}
T {MB: senses VS} 2170 -240 0 0 0.15 0.15 {}
N 1940 -220 1940 40 {lab=NA}
N 1940 40 1940 70 {lab=NA}
N 2010 100 2010 40 {lab=NA}
N 2010 40 1940 40 {lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 100 0 1 {name=MLA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 100 0 1 {name=l31 lab=VSS}
T {MLA: mirror load, long for gain and low offset} 1830 160 0 0 0.15 0.15 {}
N 1980 100 2010 100 {lab=NA}
N 2010 100 2040 100 {lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 100 0 0 {name=MLB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l32 lab=VSS}
T {MLB: mirror load output} 1980 200 0 0 0.15 0.15 {}
N 1940 130 1940 500 {lab=VSS}
N 2080 130 2080 500 {lab=VSS}
N 2080 -220 2080 0 {lab=OUT}
N 2080 0 2080 70 {lab=OUT}
N 2080 0 2160 0 {lab=OUT}
N 2160 0 2240 0 {lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2160 30 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {CC: 0.5 pF dominant pole, holds the loop off at power-up} 2100 260 0 0 0.15 0.15 {}
N 2160 60 2160 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=MN2 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l33 lab=VSS}
T {MN2: second stage} 2300 30 0 0 0.15 0.15 {}
N 2280 30 2280 500 {lab=VSS}
N 2120 -250 2160 -250 {lab=VS}
N 2160 -250 2160 -150 {lab=VS}
N 2160 -150 2440 -150 {lab=VS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -380 0 1 {name=MPD l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -380 0 1 {name=l34 lab=VDD}
T {MPD: diode of the ICG mirrors} 2150 -440 0 0 0.15 0.15 {}
N 2280 -500 2280 -410 {lab=VDD}
N 2280 -350 2280 -320 {lab=PV}
N 2280 -320 2280 -30 {lab=PV}
N 2320 -380 2360 -380 {lab=PV}
N 2360 -380 2400 -380 {lab=PV}
N 2360 -380 2360 -320 {lab=PV}
N 2360 -320 2280 -320 {lab=PV}
C {lab_pin.sym} 2360 -320 0 0 {name=l35 lab=PV}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -380 0 0 {name=MP l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 -380 0 0 {name=l36 lab=VDD}
T {MP: loop copy into RV} 2460 -340 0 0 0.15 0.15 {}
N 2440 -500 2440 -410 {lab=VDD}
N 2440 -350 2440 -150 {lab=VS}
N 2440 -150 2440 70 {lab=VS}
C {lab_pin.sym} 2440 -150 0 0 {name=l37 lab=VS}
C {sg13g2_pr/rppd.sym} 2440 100 0 0 {name=RV w=0.5e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RV: 6.1 kohm, ICG = 0.19 VDD / RV, 37 uA} 2460 130 0 0 0.15 0.15 {}
N 2440 130 2440 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -380 0 0 {name=MPI l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -380 0 1 {name=l38 lab=PV}
C {lab_pin.sym} 2640 -380 0 0 {name=l39 lab=VDD}
T {MPI: ICG into the sink diode of lna_input} 2560 -440 0 0 0.15 0.15 {}
N 2640 -500 2640 -410 {lab=VDD}
N 2640 -350 2640 -300 {lab=ICG}
N 2640 -300 2700 -300 {lab=ICG}
C {opin.sym} 2700 -300 0 0 {name=p1 lab=ICG}
T {CG gate from a replica finger} 2720 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -380 0 0 {name=MPR l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2800 -380 0 1 {name=l40 lab=PV}
C {lab_pin.sym} 2840 -380 0 0 {name=l41 lab=VDD}
T {MPR: ICG into the replica CG finger} 2870 -350 0 0 0.15 0.15 {}
N 2840 -500 2840 -410 {lab=VDD}
N 2840 -350 2840 -250 {lab=VGCG}
N 2840 -250 2840 -210 {lab=VGCG}
N 2840 -210 2840 -180 {lab=VGCG}
N 2800 -150 2800 -210 {lab=VGCG}
N 2800 -210 2840 -210 {lab=VGCG}
N 2840 -250 2760 -250 {lab=VGCG}
N 2760 -250 2720 -250 {lab=VGCG}
C {opin.sym} 2720 -250 0 1 {name=p0 lab=VGCG}
C {sg13g2_pr/cap_cmim.sym} 2760 -220 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {CD: 2 pF, holds the CG gate at RF} 2600 -180 0 0 0.15 0.15 {}
N 2760 -190 2760 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -150 0 0 {name=MRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 -150 0 0 {name=l42 lab=VSS}
T {MRC: one CG finger, diode} 2870 -140 0 0 0.15 0.15 {}
N 2840 -120 2840 -80 {lab=VT}
N 2840 -80 2840 -30 {lab=VT}
N 2840 -80 2940 -80 {lab=VT}
N 2940 -80 2970 -80 {lab=VT}
N 2970 -80 3020 -80 {lab=VT}
C {lab_pin.sym} 2940 -80 0 0 {name=l43 lab=VT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 1 {name=MRS l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 0 0 1 {name=l44 lab=VSS}
T {MRS: two sink fingers, take ICG from MRC and ICG from MF} 2600 200 0 0 0.15 0.15 {}
N 2840 30 2840 70 {lab=SR2}
C {sg13g2_pr/rppd.sym} 2840 100 0 0 {name=RR2 w=1e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RR2: 750 ohm, half of RR1} 2860 110 0 0 0.15 0.15 {}
N 2840 130 2840 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -200 0 1 {name=MF l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MF: follower in its own p-well, holds VT a little under the sink gate} 2880 -290 0 0 0.15 0.15 {}
N 3020 -500 3020 -230 {lab=VDD}
N 3020 -170 3020 -80 {lab=VT}
N 3020 -200 2970 -200 {lab=VT}
N 2970 -200 2970 -80 {lab=VT}
N 3060 -200 3120 -200 {lab=NSR}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -380 0 0 {name=MPS l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -380 0 1 {name=l45 lab=PV}
C {lab_pin.sym} 3120 -380 0 0 {name=l46 lab=VDD}
T {MPS: ICG into the replica sink diode} 3140 -350 0 0 0.15 0.15 {}
N 3120 -500 3120 -410 {lab=VDD}
N 3120 -350 3120 -200 {lab=NSR}
N 3120 -200 3120 -60 {lab=NSR}
N 3120 -60 3120 -30 {lab=NSR}
N 3080 0 3080 -60 {lab=NSR}
N 3080 -60 3120 -60 {lab=NSR}
N 2880 0 3080 0 {lab=NSR}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MRD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 0 0 0 {name=l47 lab=VSS}
T {MRD: one sink finger, diode} 3140 -40 0 0 0.15 0.15 {}
N 3120 30 3120 70 {lab=SR1}
C {sg13g2_pr/rppd.sym} 3120 100 0 0 {name=RR1 w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RR1: 1.5 kohm as RSD} 3140 110 0 0 0.15 0.15 {}
N 3120 130 3120 500 {lab=VSS}
