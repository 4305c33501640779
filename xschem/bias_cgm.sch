v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm: constant-gm core with start-up, ICG set by VDD over RV through an opamp loop, CG gate from a replica finger on its sink, and an HBT cell for IGM and IDET} 0 -620 0 0 0.25 0.25 {}
T {constant-gm core} 40 -470 0 0 0.2 0.2 {}
T {M3: pMOS diode of the loop, 24 um
so PB leaves M2 and MT headroom} -20 -370 0 0 0.15 0.15 {}
T {M4: mirrors M3 into M1} 340 -370 0 0 0.15 0.15 {}
T {M2: four units, K = 4} -20 -150 0 0 0.15 0.15 {}
T {M1: unit nMOS, long for matching} 340 -150 0 0 0.15 0.15 {}
T {RB: 5.8 kohm, 20 uA at tt} 140 -40 0 0 0.15 0.15 {}
T {bias outputs, about 20 uA each} 480 -470 0 0 0.2 0.2 {}
T {M5: IGYR from PV,
16 uA, flat over
temperature} 480 -240 0 0 0.15 0.15 {}
T {M6: IBUF, 20 uA} 660 -240 0 0 0.15 0.15 {}
T {start-up} 1160 -470 0 0 0.2 0.2 {}
T {MS1: injects PB to NB while S is high} 1150 -50 0 0 0.15 0.15 {}
T {CS: 0.1 pF, lifts S with a fast supply ramp} 1300 -130 0 0 0.15 0.15 {}
T {MSP: weak pull-up of S, loses to MSN} 1580 -290 0 0 0.15 0.15 {}
T {MSN: clears S once NB
carries the loop current} 1420 170 0 0 0.15 0.15 {}
T {MQ: raises Q once the loop conducts} 1800 -370 0 0 0.15 0.15 {}
T {MQN: holds Q low while S is high} 1600 170 0 0 0.15 0.15 {}
T {CQ: 0.1 pF, holds Q low
with a fast supply ramp} 1600 210 0 0 0.15 0.15 {}
T {ICG loop: VS = VR, ICG = 0.19 VDD / RV} 1960 -470 0 0 0.2 0.2 {}
T {RD1: 85 kohm, VR = 0.19 VDD} 2020 -420 0 0 0.15 0.15 {}
T {RD2: 20 kohm} 1900 390 0 0 0.15 0.15 {}
T {MT: 10 uA tail,
12 um for headroom} 2260 -445 0 0 0.15 0.15 {}
T {MA: input pair, pMOS for
a common mode near 0.23 V} 2150 -90 0 0 0.15 0.15 {}
T {MB: senses VS} 2400 -130 0 0 0.15 0.15 {}
T {MLA: mirror load, long
for gain, low offset,
4 um so MA saturates} 2010 170 0 0 0.15 0.15 {}
T {MLB: mirror load output} 2200 170 0 0 0.15 0.15 {}
T {CC: 0.5 pF dominant pole,
holds the loop off at power-up} 2180 240 0 0 0.15 0.15 {}
T {MN2: second stage, MLA's density} 2600 40 0 0 0.15 0.15 {}
T {MPD: diode of the ICG mirrors} 2420 -370 0 0 0.15 0.15 {}
T {MP: loop copy into RV} 2760 -370 0 0 0.15 0.15 {}
T {RV: 6.1 kohm, ICG = 0.19 VDD / RV, 37 uA} 2760 400 0 0 0.15 0.15 {}
T {MPI, MPIB: 4 ICG into the sink diode of lna_input,
half from PV and half from PB, so that the
CG's gm moves less over corners} 2860 -300 0 0 0.15 0.15 {}
T {CG gate from a replica finger} 2900 -470 0 0 0.2 0.2 {}
T {MPR, MPRB: ICG into the
replica CG finger, as MPI} 3180 -350 0 0 0.15 0.15 {}
T {CD: 0.5 pF, replica node only;
the CG gate has its own RC in lna_input} 2780 -160 0 0 0.15 0.15 {}
T {MRC: one CG finger, diode} 3200 -110 0 0 0.15 0.15 {}
T {MRS: two sink fingers, take
ICG from MRC and ICG from MF} 3200 -45 0 0 0.15 0.15 {}
T {RR2: 750 ohm, half of RR1} 3180 200 0 0 0.15 0.15 {}
T {MF: follower in its own p-well,
holds VT a little under the sink gate} 3460 -290 0 0 0.15 0.15 {}
T {MPS, MPSB: ICG into the
replica sink diode, as MPI} 3530 -370 0 0 0.15 0.15 {}
T {MRD: one sink finger, diode} 3460 -40 0 0 0.15 0.15 {}
T {RR1: 1.5 kohm as RSD} 3460 300 0 0 0.15 0.15 {}
N 0 -500 120 -500 {lab=VDD}
N 120 -500 320 -500 {lab=VDD}
N 320 -500 520 -500 {lab=VDD}
N 520 -500 700 -500 {lab=VDD}
N 700 -500 880 -500 {lab=VDD}
N 880 -500 1060 -500 {lab=VDD}
N 1060 -500 1180 -500 {lab=VDD}
N 1180 -500 1560 -500 {lab=VDD}
N 1560 -500 1780 -500 {lab=VDD}
N 1780 -500 2000 -500 {lab=VDD}
N 2000 -500 2240 -500 {lab=VDD}
N 2240 -500 2580 -500 {lab=VDD}
N 2580 -500 2740 -500 {lab=VDD}
N 2740 -500 2960 -500 {lab=VDD}
N 2960 -500 3020 -500 {lab=VDD}
N 3020 -500 3160 -500 {lab=VDD}
N 3160 -500 3220 -500 {lab=VDD}
N 3220 -500 3340 -500 {lab=VDD}
N 3340 -500 3440 -500 {lab=VDD}
N 3440 -500 3500 -500 {lab=VDD}
N 3500 -500 3660 -500 {lab=VDD}
N 0 500 120 500 {lab=VSS}
N 120 500 320 500 {lab=VSS}
N 320 500 1560 500 {lab=VSS}
N 1560 500 1780 500 {lab=VSS}
N 1780 500 1880 500 {lab=VSS}
N 1880 500 2000 500 {lab=VSS}
N 2000 500 2140 500 {lab=VSS}
N 2140 500 2340 500 {lab=VSS}
N 2340 500 2440 500 {lab=VSS}
N 2440 500 2580 500 {lab=VSS}
N 2580 500 2740 500 {lab=VSS}
N 2740 500 3000 500 {lab=VSS}
N 3000 500 3160 500 {lab=VSS}
N 3160 500 3440 500 {lab=VSS}
N 3440 500 3660 500 {lab=VSS}
N 120 -500 120 -450 {lab=VDD}
N 120 -450 120 -420 {lab=VDD}
N 320 -500 320 -450 {lab=VDD}
N 320 -450 320 -420 {lab=VDD}
N 160 -420 200 -420 {lab=PB}
N 200 -420 280 -420 {lab=PB}
N 200 -420 200 -320 {lab=PB}
N 120 -390 120 -320 {lab=PB}
N 120 -320 120 -230 {lab=PB}
N 120 -320 200 -320 {lab=PB}
N 320 -200 320 -170 {lab=VSS}
N 320 -170 320 500 {lab=VSS}
N 320 -390 320 -290 {lab=NB}
N 320 -290 320 -260 {lab=NB}
N 320 -260 320 -230 {lab=NB}
N 160 -200 240 -200 {lab=NB}
N 240 -200 280 -200 {lab=NB}
N 240 -290 240 -200 {lab=NB}
N 240 -290 320 -290 {lab=NB}
N 120 -170 120 -140 {lab=NR}
N 120 -80 120 500 {lab=VSS}
N 520 -500 520 -450 {lab=VDD}
N 520 -450 520 -420 {lab=VDD}
N 520 -390 520 -360 {lab=IGYR}
N 520 -360 560 -360 {lab=IGYR}
N 440 -420 480 -420 {lab=PV}
N 700 -500 700 -450 {lab=VDD}
N 700 -450 700 -420 {lab=VDD}
N 700 -390 700 -360 {lab=IBUF}
N 700 -360 740 -360 {lab=IBUF}
N 660 -420 660 -320 {lab=PB}
N 1240 -320 1240 -180 {lab=PB}
N 320 -260 1140 -260 {lab=NB}
N 1140 -260 1140 -80 {lab=NB}
N 1140 -80 1240 -80 {lab=NB}
N 1240 -120 1240 -80 {lab=NB}
N 1280 -150 1360 -150 {lab=S}
N 1360 -150 1560 -150 {lab=S}
N 1360 -190 1360 -150 {lab=S}
N 1560 -500 1560 -280 {lab=VDD}
N 1560 -280 1560 -230 {lab=VDD}
N 1560 -230 1560 -200 {lab=VDD}
N 1360 -280 1560 -280 {lab=VDD}
N 1360 -280 1360 -250 {lab=VDD}
N 1560 100 1560 130 {lab=VSS}
N 1560 130 1560 500 {lab=VSS}
N 1140 -80 1140 100 {lab=NB}
N 1140 100 1520 100 {lab=NB}
N 1560 -170 1560 -150 {lab=S}
N 1560 -150 1560 0 {lab=S}
N 1560 0 1560 70 {lab=S}
N 1780 -500 1780 -450 {lab=VDD}
N 1780 -450 1780 -420 {lab=VDD}
N 1740 -420 1740 -320 {lab=PB}
N 200 -320 660 -320 {lab=PB}
N 660 -320 840 -320 {lab=PB}
N 840 -320 1020 -320 {lab=PB}
N 1020 -320 1240 -320 {lab=PB}
N 1240 -320 1740 -320 {lab=PB}
N 1780 100 1780 130 {lab=VSS}
N 1780 130 1780 500 {lab=VSS}
N 1560 0 1680 0 {lab=S}
N 1680 0 1680 100 {lab=S}
N 1680 100 1740 100 {lab=S}
N 1780 -390 1780 -200 {lab=Q}
N 1780 -200 1780 40 {lab=Q}
N 1780 40 1780 70 {lab=Q}
N 1600 -200 1780 -200 {lab=Q}
N 1780 40 1880 40 {lab=Q}
N 1880 40 1880 70 {lab=Q}
N 1880 130 1880 500 {lab=VSS}
N 2000 -500 2000 -330 {lab=VDD}
N 2000 350 2000 500 {lab=VSS}
N 2240 -500 2240 -410 {lab=VDD}
N 2240 -410 2240 -380 {lab=VDD}
N 2000 -270 2000 -150 {lab=VR}
N 2000 -150 2000 290 {lab=VR}
N 2000 -150 2100 -150 {lab=VR}
N 2240 -350 2240 -260 {lab=CS}
N 2140 -260 2140 -180 {lab=CS}
N 2140 -260 2240 -260 {lab=CS}
N 2240 -260 2340 -260 {lab=CS}
N 2340 -260 2340 -180 {lab=CS}
N 2140 100 2140 130 {lab=VSS}
N 2140 130 2140 500 {lab=VSS}
N 2340 100 2340 130 {lab=VSS}
N 2340 130 2340 500 {lab=VSS}
N 2140 -120 2140 40 {lab=NA}
N 2140 40 2140 70 {lab=NA}
N 2180 100 2240 100 {lab=NA}
N 2240 100 2300 100 {lab=NA}
N 2240 40 2240 100 {lab=NA}
N 2140 40 2240 40 {lab=NA}
N 2580 0 2580 30 {lab=VSS}
N 2580 30 2580 500 {lab=VSS}
N 2340 -120 2340 0 {lab=OUT}
N 2340 0 2340 70 {lab=OUT}
N 2340 0 2440 0 {lab=OUT}
N 2440 0 2540 0 {lab=OUT}
N 2440 0 2440 30 {lab=OUT}
N 2440 90 2440 500 {lab=VSS}
N 2380 -150 2400 -150 {lab=VS}
N 2400 -150 2740 -150 {lab=VS}
N 2580 -500 2580 -450 {lab=VDD}
N 2580 -450 2580 -420 {lab=VDD}
N 2740 -500 2740 -450 {lab=VDD}
N 2740 -450 2740 -420 {lab=VDD}
N 2580 -390 2580 -320 {lab=PV}
N 2580 -320 2580 -30 {lab=PV}
N 2620 -420 2660 -420 {lab=PV}
N 2660 -420 2700 -420 {lab=PV}
N 2660 -420 2660 -320 {lab=PV}
N 2580 -320 2660 -320 {lab=PV}
N 2740 -390 2740 -150 {lab=VS}
N 2740 -150 2740 270 {lab=VS}
N 2740 330 2740 500 {lab=VSS}
N 2660 -320 2920 -320 {lab=PV}
N 2920 -320 3120 -320 {lab=PV}
N 3120 -320 3400 -320 {lab=PV}
N 2960 -500 2960 -450 {lab=VDD}
N 2960 -450 2960 -420 {lab=VDD}
N 2920 -420 2920 -320 {lab=PV}
N 2960 -390 2960 -360 {lab=ICG}
N 2960 -360 3000 -360 {lab=ICG}
N 3160 -500 3160 -450 {lab=VDD}
N 3160 -450 3160 -420 {lab=VDD}
N 3120 -420 3120 -320 {lab=PV}
N 3160 -390 3160 -360 {lab=VGCG}
N 3160 -360 3160 -250 {lab=VGCG}
N 3160 -250 3160 -210 {lab=VGCG}
N 3160 -210 3160 -180 {lab=VGCG}
N 3120 -210 3120 -150 {lab=VGCG}
N 3120 -210 3160 -210 {lab=VGCG}
N 3000 -250 3160 -250 {lab=VGCG}
N 2960 -250 3000 -250 {lab=VGCG}
N 3000 -250 3000 -230 {lab=VGCG}
N 3000 -170 3000 500 {lab=VSS}
N 3160 -120 3160 -80 {lab=VT}
N 3160 -80 3160 -30 {lab=VT}
N 3160 -80 3260 -80 {lab=VT}
N 3260 -80 3340 -80 {lab=VT}
N 3160 30 3160 70 {lab=SR2}
N 3160 130 3160 500 {lab=VSS}
N 3340 -500 3340 -230 {lab=VDD}
N 3340 -170 3340 -80 {lab=VT}
N 3340 -200 3340 -170 {lab=VT}
N 3440 -500 3440 -450 {lab=VDD}
N 3440 -450 3440 -420 {lab=VDD}
N 3400 -420 3400 -320 {lab=PV}
N 3380 -200 3440 -200 {lab=NSR}
N 3440 -390 3440 -360 {lab=NSR}
N 3440 -360 3440 -200 {lab=NSR}
N 3440 -200 3440 -60 {lab=NSR}
N 3440 -60 3440 -30 {lab=NSR}
N 3380 0 3400 0 {lab=NSR}
N 3380 -60 3440 -60 {lab=NSR}
N 3380 -60 3380 0 {lab=NSR}
N 3380 0 3380 60 {lab=NSR}
N 3200 0 3200 60 {lab=NSR}
N 3200 60 3380 60 {lab=NSR}
N 3440 30 3440 170 {lab=SR1}
N 3440 230 3440 500 {lab=VSS}
N 3020 -500 3020 -450 {lab=VDD}
N 3020 -450 3020 -420 {lab=VDD}
N 3020 -390 3020 -360 {lab=ICG}
N 3000 -360 3020 -360 {lab=ICG}
N 3220 -500 3220 -450 {lab=VDD}
N 3220 -450 3220 -420 {lab=VDD}
N 3220 -390 3220 -360 {lab=VGCG}
N 3160 -360 3220 -360 {lab=VGCG}
N 3500 -500 3500 -450 {lab=VDD}
N 3500 -450 3500 -420 {lab=VDD}
N 3500 -390 3500 -360 {lab=NSR}
N 3440 -360 3500 -360 {lab=NSR}
C {iopin.sym} 0 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 500 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -420 0 1 {name=M3 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=M4 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -200 0 1 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 -110 0 0 {name=RB w=0.5e-6 l=10.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M5 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 560 -360 0 0 {name=p3 lab=IGYR}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=M6 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 740 -360 0 0 {name=p4 lab=IBUF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -150 0 1 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -220 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -200 0 1 {name=MSP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 100 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -420 0 0 {name=MQ l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=MQN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 100 0 0 {name=CQ model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RD1 w=0.5e-6 l=165.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 320 0 0 {name=RD2 w=0.5e-6 l=38.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -380 0 0 {name=MT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -150 0 0 {name=MA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -150 0 1 {name=MB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 100 0 1 {name=MLA l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 100 0 0 {name=MLB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 60 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MN2 l=4u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -420 0 1 {name=MPD l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -420 0 0 {name=MP l=1u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2740 300 0 0 {name=RV w=0.5e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -420 0 0 {name=MPI l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -420 0 1 {name=MPIB l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 3000 -360 0 0 {name=p1 lab=ICG}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -420 0 0 {name=MPR l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -420 0 1 {name=MPRB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 2960 -250 0 1 {name=p0 lab=VGCG}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -150 0 0 {name=MRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 1 {name=MRS l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3160 100 0 0 {name=RR2 w=1e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -200 0 1 {name=MF l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -420 0 0 {name=MPS l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -420 0 1 {name=MPSB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 0 0 0 {name=MRD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3440 200 0 0 {name=RR1 w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -320 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 120 -200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 240 -290 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 120 -140 0 1 {name=l4 lab=NR}
C {lab_pin.sym} 1240 -150 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1560 -150 0 1 {name=l6 lab=S}
C {lab_pin.sym} 1780 -200 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 2200 -380 0 0 {name=l8 lab=PB}
C {lab_pin.sym} 2140 -150 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 2340 -150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 2660 -320 0 0 {name=l11 lab=PV}
C {lab_pin.sym} 2740 -150 0 0 {name=l12 lab=VS}
C {lab_pin.sym} 3160 -150 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 3160 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 3260 -80 0 0 {name=l15 lab=VT}
C {lab_pin.sym} 3440 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 440 -420 0 0 {name=l17 lab=PV}
C {lab_pin.sym} 3060 -420 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 3260 -420 0 1 {name=l20 lab=PB}
C {lab_pin.sym} 3540 -420 0 1 {name=l21 lab=PB}
N 3800 -500 3800 -450 {}
N 3800 -450 3800 -420 {}
N 3960 -500 3960 -450 {}
N 3960 -450 3960 -420 {}
N 3800 -390 3800 40 {}
N 3800 40 3800 70 {}
N 3760 100 3760 40 {}
N 3760 40 3800 40 {}
N 3800 40 3880 40 {}
N 3880 40 3880 100 {}
N 3880 100 3920 100 {}
N 3800 130 3800 100 {}
N 3800 130 3800 500 {}
N 3920 -420 3920 -360 {}
N 3920 -360 3960 -360 {}
N 3960 -390 3960 -360 {}
N 3960 -360 3960 70 {}
N 3960 130 3960 170 {}
N 3960 230 3960 500 {}
N 4060 -500 4060 -450 {}
N 4060 -450 4060 -420 {}
N 4060 -100 4060 -70 {}
N 4060 -70 4060 500 {}
N 4060 -390 4060 -250 {}
N 4060 -250 4060 -130 {}
N 3580 -90 3580 500 {}
N 4160 -500 4160 -450 {}
N 4160 -450 4160 -420 {}
N 4160 -390 4160 -360 {}
N 4160 -360 4200 -360 {}
N 4320 -500 4320 -450 {}
N 4320 -450 4320 -420 {}
N 4440 -500 4440 -450 {}
N 4440 -450 4440 -420 {}
N 4360 -420 4400 -420 {}
N 4400 -420 4400 -360 {}
N 4400 -360 4440 -360 {}
N 4440 -390 4440 -360 {}
N 4320 -390 4320 -300 {}
N 4320 -300 4320 -200 {}
N 4440 -360 4440 -200 {}
N 4320 -140 4320 -100 {}
N 4320 -100 4380 -100 {}
N 4380 -100 4440 -100 {}
N 4440 -100 4440 -140 {}
N 4380 -50 4380 -20 {}
N 4380 -20 4380 500 {}
N 4380 -100 4380 -80 {}
N 4260 -390 4260 -500 {}
N 4260 -330 4260 -300 {}
N 4260 -300 4320 -300 {}
N 4580 -500 4580 -450 {}
N 4580 -450 4580 -420 {}
N 4580 -390 4580 -170 {}
N 4580 -170 4580 170 {}
N 4480 -170 4580 -170 {}
N 4580 230 4580 500 {}
N 4700 -500 4700 -450 {}
N 4700 -450 4700 -420 {}
N 4700 -390 4700 40 {}
N 4700 40 4700 70 {}
N 4660 100 4660 40 {}
N 4660 40 4700 40 {}
N 4700 40 4780 40 {}
N 4780 40 4780 100 {}
N 4780 100 4800 100 {}
N 4700 130 4700 200 {}
N 4700 200 4700 250 {}
N 4700 310 4700 500 {}
N 4840 -500 4840 -450 {}
N 4840 -450 4840 -420 {}
N 4920 -500 4920 -450 {}
N 4920 -450 4920 -420 {}
N 4840 -390 4840 -330 {}
N 4840 -330 4840 -250 {}
N 4840 -250 4840 70 {}
N 4920 -390 4920 -330 {}
N 4920 -330 4840 -330 {}
N 4840 -250 4760 -250 {}
N 4760 -250 4760 -230 {}
N 4920 200 4920 230 {}
N 4920 230 4920 500 {}
N 4840 130 4840 170 {}
N 4840 170 4920 170 {}
N 5020 -500 5020 -450 {}
N 5020 -450 5020 -420 {}
N 5020 -390 5020 40 {}
N 5020 40 5020 70 {}
N 4980 100 4980 40 {}
N 4980 40 5020 40 {}
N 5020 130 5020 170 {}
N 5020 170 4920 170 {}
N 5020 40 5100 40 {}
N 5100 40 5100 100 {}
N 5100 100 5120 100 {}
N 5160 -500 5160 -450 {}
N 5160 -450 5160 -420 {}
N 5120 -420 5120 -360 {}
N 5120 -360 5160 -360 {}
N 5160 -390 5160 -360 {}
N 5160 -360 5160 70 {}
N 5280 -500 5280 -450 {}
N 5280 -450 5280 -420 {}
N 5160 -360 5240 -360 {}
N 5240 -360 5240 -420 {}
N 5280 -390 5280 -360 {}
N 5280 -360 5320 -360 {}
N 3660 -500 3800 -500 {}
N 3800 -500 3960 -500 {}
N 3960 -500 4060 -500 {}
N 4060 -500 4160 -500 {}
N 4160 -500 4260 -500 {}
N 4260 -500 4320 -500 {}
N 4320 -500 4440 -500 {}
N 4440 -500 4580 -500 {}
N 4580 -500 4700 -500 {}
N 4700 -500 4840 -500 {}
N 4840 -500 4920 -500 {}
N 4920 -500 5020 -500 {}
N 5020 -500 5160 -500 {}
N 5160 -500 5280 -500 {}
N 3660 500 3800 500 {}
N 3800 500 3960 500 {}
N 3960 500 4060 500 {}
N 4060 500 4380 500 {}
N 4380 500 4580 500 {}
N 4580 500 4700 500 {}
N 4700 500 4920 500 {}
T {HBT cell: PTAT core, VBE over R2, and a translinear loop for I_PTAT^2 / I_flat} 3720 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -420 0 0 {name=MP1 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -420 0 0 {name=MP2 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 -420 0 0 {name=l200 lab=PG}
C {sg13g2_pr/npn13G2.sym} 3780 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3940 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 3960 200 0 0 {name=R1 w=2e-6 l=2.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 170 0 0 {name=l201 lab=ER}
C {lab_pin.sym} 3960 100 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 3920 -360 0 1 {name=l203 lab=PG}
C {lab_pin.sym} 3760 40 0 1 {name=l204 lab=X}
T {MP1, MP2: 190 uA each at 27 C,
wide so MP1 keeps 0.2 V at -40 C} 3560 -300 0 0 0.15 0.15 {}
T {Q1: one emitter,
190 uA at 27 C} 3640 160 0 0 0.15 0.15 {}
T {Q2: eight emitters, at
least 15 uA each at ss_cold} 3990 60 0 0 0.15 0.15 {}
T {R1: about 280 ohm, 54 mV / R1} 3990 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -420 0 0 {name=MSA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -420 0 0 {name=l205 lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -100 0 0 {name=MSB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -100 0 0 {name=l206 lab=NB}
C {lab_pin.sym} 4060 -250 0 0 {name=l207 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -120 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -150 0 0 {name=l208 lab=PG}
C {lab_pin.sym} 3540 -120 0 0 {name=l209 lab=SN}
C {lab_pin.sym} 3580 -120 0 0 {name=l210 lab=VDD}
T {MSU: start-up, pulls PG
down while SN is low} 3420 -60 0 0 0.15 0.15 {}
T {MSA, MSB: SN high once the core
runs (0.6 uA against 0.15 uA),
so MSU is then off} 3960 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -420 0 0 {name=MG l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -420 0 0 {name=l211 lab=PG}
C {opin.sym} 4200 -360 0 0 {name=p2 lab=IGM}
T {MG: IGM, 100 uA PTAT} 4130 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -420 0 1 {name=MXLA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -420 0 0 {name=MXLB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -170 0 0 {name=MXA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -170 0 1 {name=MXB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 -170 0 1 {name=l212 lab=X}
C {lab_pin.sym} 4320 -170 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 4440 -170 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 -50 0 0 {name=MXT l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 -50 0 0 {name=l215 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 4260 -360 0 0 {name=CX model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4260 -300 0 0 {name=l216 lab=OC}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -420 0 0 {name=MC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -420 0 0 {name=l217 lab=OC}
C {sg13g2_pr/rppd.sym} 4580 200 0 0 {name=R2 w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {VBE of Q1 over R2, 21 uA} 4200 -560 0 0 0.15 0.15 {}
T {MXA, MXB, MXLA, MXLB, MXT: amplifier
that holds the top of R2 at X,
5 uA tail from NB; MC: its output
device, 20 um so that it sources
VBE/R2 at 1.08 V} 4230 250 0 0 0.15 0.15 {}
T {CX: 1.2 pF, dominant pole of
the amplifier loop, well below
the pole at the top of R2} 4110 0 0 0 0.15 0.15 {}
T {R2: 38 kohm} 4600 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -420 0 0 {name=MPA l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -420 0 0 {name=l218 lab=PG}
C {sg13g2_pr/npn13G2.sym} 4680 100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4700 100 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/rppd.sym} 4700 280 0 0 {name=RF w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4700 200 0 1 {name=l220 lab=F}
C {sg13g2_pr/npn13G2.sym} 4820 100 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4840 100 0 0 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -420 0 0 {name=MPK1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 -420 0 0 {name=l222 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -420 0 0 {name=MPK2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -420 0 0 {name=l223 lab=OC}
C {sg13g2_pr/cap_cmim.sym} 4760 -200 0 0 {name=CK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4760 -170 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 4760 -250 0 1 {name=l225 lab=K}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 200 0 0 {name=MK l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 200 0 1 {name=l226 lab=K}
C {sg13g2_pr/npn13G2.sym} 5000 100 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5020 100 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -420 0 0 {name=MPC l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -420 0 0 {name=l228 lab=PG}
C {sg13g2_pr/npn13G2.sym} 5140 100 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5160 100 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 5160 130 0 0 {name=l230 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 -420 0 0 {name=MDD l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 -420 0 0 {name=MDO l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 5320 -360 0 0 {name=p5 lab=IDET}
T {loop: VBE(QA) - VBE(QB) + VBE(QC) - VBE(QD) = 0,
so I(QD) = I(QA) I(QC) / I(QB)} 4640 -560 0 0 0.15 0.15 {}
T {QA, QB, QC, QD: one emitter each,
15 uA or more at every corner} 4560 340 0 0 0.15 0.15 {}
T {MPA: 25 uA PTAT} 4620 -300 0 0 0.15 0.15 {}
T {MPK1, MPK2: I_flat
into QB, 34 uA at 27 C} 4880 -300 0 0 0.15 0.15 {}
T {RF: 1 kohm, lifts F and E
so that MK has VDS} 4660 360 0 0 0.15 0.15 {}
T {MK: takes E's current, its
gate set by QB's collector} 4940 250 0 0 0.15 0.15 {}
T {CK: 0.1 pF, loop pole} 4700 -120 0 0 0.15 0.15 {}
T {MPC: 50 uA PTAT} 5040 -300 0 0 0.15 0.15 {}
T {MDD, MDO: IDET = I(QD) / 2,
T^2 / R, about 20 uA at 27 C} 5180 -300 0 0 0.15 0.15 {}
