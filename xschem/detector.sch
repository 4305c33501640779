v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While EN is low every node is held by a small switch, so the disabled detector has no floating node and draws no current.} -100 -620 0 0 0.25 0.25 {}
T {MIP, MIN: enable inverter for ENB,
minimum size, it drives only gates} 80 -110 0 0 0.15 0.15 {}
T {CWG1: gate wire of MD1} 840 0 0 0 0.15 0.15 {}
T {MD2: the second driven device,
equal to MD1, tied to VB} 1050 100 0 0 0.15 0.15 {}
N -100 -500 2700 -500 {lab=VDD}
N -100 500 2700 500 {lab=VSS}
C {iopin.sym} -100 -500 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 500 0 1 {name=p5 lab=VSS}
T {EN inverter, static CMOS} -60 -260 0 0 0.15 0.15 {}
C {ipin.sym} -60 -100 0 0 {name=p2 lab=EN}
N -60 -100 20 -100 {lab=EN}
N 20 -150 20 -50 {lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -150 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -50 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -500 60 -180 {lab=VDD}
N 60 -120 60 -80 {lab=ENB}
N 60 -20 60 500 {lab=VSS}
N 60 -100 110 -100 {lab=ENB}
C {lab_pin.sym} 110 -100 0 0 {name=l1 lab=ENB}
N 60 -150 90 -150 {lab=VDD}
N 90 -150 90 -500 {lab=VDD}
N 60 -50 90 -50 {lab=VSS}
N 90 -50 90 500 {lab=VSS}
C {ipin.sym} 280 -300 1 0 {name=p3 lab=IDET}
N 280 -300 280 -230 {lab=IDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MSW l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 280 -200 0 0 {name=l3 lab=VSS}
T {MSW: passes IDET while EN is high,
wide so that it drops little at ss_hot} 140 -260 0 0 0.15 0.15 {}
N 280 -170 280 -30 {lab=NBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MDIO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 0 240 -60 {lab=NBD}
N 240 -60 280 -60 {lab=NBD}
N 280 30 280 500 {lab=VSS}
N 280 0 310 0 {lab=VSS}
N 310 0 310 500 {lab=VSS}
T {MDIO: IDET diode, about 20 uA
at 27 C as T^2 / R, reference
of every tail} 120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -80 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -110 360 -140 {lab=NBD}
N 280 -140 360 -140 {lab=NBD}
N 360 -140 420 -140 {lab=NBD}
C {lab_pin.sym} 420 -140 0 0 {name=l4 lab=NBD}
C {lab_pin.sym} 320 -80 0 0 {name=l5 lab=ENB}
N 360 -80 360 -50 {lab=VSS}
N 360 -50 360 500 {lab=VSS}
T {MPD: grounds the
mirror gates while
EN is low} 370 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -420 0 0 {name=MVT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -420 0 0 {name=l7 lab=ENB}
N 700 -500 700 -450 {lab=VDD}
N 700 -420 730 -420 {lab=VDD}
N 730 -420 730 -500 {lab=VDD}
T {MVT: opens the divider's top
while EN is low, 0.3 kohm on} 500 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -330 0 0 {name=RV1 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 -390 700 -360 {lab=VBT}
T {RV1: 60 kohm, VB = 0.75 VDD
leaves the pMOS readout its headroom} 480 -370 0 0 0.15 0.15 {}
N 700 -300 700 -130 {lab=VB}
N 700 -300 850 -300 {lab=VB}
N 850 -300 1000 -300 {lab=VB}
N 1000 -300 1700 -300 {lab=VB}
N 1700 -300 1850 -300 {lab=VB}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RV2 w=0.5u l=349.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RV2: 180 kohm lower arm, 6 uA} 710 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=EN}
N 700 -70 700 -30 {lab=VBS}
N 700 30 700 500 {lab=VSS}
N 700 0 730 0 {lab=VSS}
N 730 0 730 500 {lab=VSS}
T {MVB: opens the divider
while EN is low} 600 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CVB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 600 -240 700 -240 {lab=VB}
N 600 -240 600 -230 {lab=VB}
N 600 -170 600 500 {lab=VSS}
T {CVB: 0.5 pF, keeps RF off
the undriven gates} 590 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MVBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -240 600 -240 {lab=VB}
N 540 -240 540 -230 {lab=VB}
C {lab_pin.sym} 500 -200 0 0 {name=l9 lab=ENB}
N 540 -200 540 -170 {lab=VSS}
N 540 -170 540 500 {lab=VSS}
T {MVBD: holds VB and the
pair gates low while
EN is low} 420 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 850 -250 0 0 {name=RG1 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 850 -300 850 -280 {lab=VB}
T {RG1 to RG4: 50 kohm gate bias, far
above the 0.4 kohm of CC1 at 2.45 GHz} 860 -380 0 0 0.15 0.15 {}
N 850 -220 850 60 {lab=G1}
C {ipin.sym} 760 -150 0 0 {name=p0 lab=RX}
N 760 -150 770 -150 {lab=RX}
N 770 -150 780 -150 {lab=RX}
C {sg13g2_pr/cap_cmim.sym} 810 -150 1 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 840 -150 850 -150 {lab=G1}
T {CC1: 0.15 pF against about 13 fF
at G1, divider 0.92, bottom plate on RX} 740 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 770 -90 0 0 {name=CWRX model=cparasitic C=5f spiceprefix=X}
N 770 -150 770 -120 {lab=RX}
N 770 -60 770 500 {lab=VSS}
T {CWRX: RX wire and
the CC1 bottom plate} 750 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 820 -20 0 0 {name=CWG1 model=cparasitic C=2f spiceprefix=X}
N 820 -80 850 -80 {lab=G1}
N 820 -80 820 -50 {lab=G1}
N 820 10 820 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 60 0 0 {name=MD1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 890 30 890 -500 {lab=VDD}
C {lab_pin.sym} 890 60 0 0 {name=l11 lab=VSS}
N 890 90 890 150 {lab=SP}
T {MD1: driven device, 1 uA at 27 C,
wide so that it stays in weak
inversion at ff_hot} 860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -250 0 0 {name=RG2 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 -300 1000 -280 {lab=VB}
N 1000 -220 1000 60 {lab=G2}
C {sg13g2_pr/cap_cmim.sym} 960 -150 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 960 -200 1000 -200 {lab=G2}
N 960 -200 960 -180 {lab=G2}
C {lab_pin.sym} 960 -120 0 0 {name=l12 lab=VSS}
T {CC2 to CC4: the same
load on every other gate} 920 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=MD2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 30 1040 -500 {lab=VDD}
C {lab_pin.sym} 1040 60 0 0 {name=l13 lab=VSS}
N 1040 90 1040 150 {lab=SP}
N 890 150 1210 150 {lab=SP}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 900 150 900 190 {lab=SP}
N 900 250 900 500 {lab=VSS}
T {CSP: 0.2 pF, filters the
4.9 GHz ripple on SP} 860 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 260 0 0 {name=MT1 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 150 970 230 {lab=SP}
C {lab_pin.sym} 930 260 0 0 {name=l15 lab=NBD}
N 970 260 970 290 {lab=VSS}
N 970 290 970 500 {lab=VSS}
T {MT1: 1 uA tail, MDIO / 20} 860 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 260 0 0 {name=MSPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1110 150 1110 230 {lab=SP}
C {lab_pin.sym} 1070 260 0 0 {name=l17 lab=ENB}
N 1110 260 1110 290 {lab=VSS}
N 1110 290 1110 500 {lab=VSS}
T {MSPD: holds SP low
while EN is low} 1060 330 0 0 0.15 0.15 {}
N 1490 150 1810 150 {lab=SR}
C {sg13g2_pr/rppd.sym} 1700 -250 0 0 {name=RG3 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1700 -300 1700 -280 {lab=VB}
N 1700 -220 1700 60 {lab=G3}
C {sg13g2_pr/cap_cmim.sym} 1740 -150 0 0 {name=CC3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1700 -200 1740 -200 {lab=G3}
N 1740 -200 1740 -180 {lab=G3}
C {lab_pin.sym} 1740 -120 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 1 {name=MR1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 30 1660 -500 {lab=VDD}
C {lab_pin.sym} 1660 60 0 1 {name=l34 lab=VSS}
N 1660 90 1660 150 {lab=SR}
T {MR1, MR2: unfed replica pair} 1620 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1850 -250 0 0 {name=RG4 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1850 -300 1850 -280 {lab=VB}
N 1850 -220 1850 60 {lab=G4}
C {sg13g2_pr/cap_cmim.sym} 1890 -150 0 0 {name=CC4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1850 -200 1890 -200 {lab=G4}
N 1890 -200 1890 -180 {lab=G4}
N 1890 -120 1890 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 60 0 1 {name=MR2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1810 30 1810 -500 {lab=VDD}
C {lab_pin.sym} 1810 60 0 1 {name=l36 lab=VSS}
N 1810 90 1810 150 {lab=SR}
C {sg13g2_pr/cap_cmim.sym} 1780 220 0 0 {name=CSR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1780 150 1780 190 {lab=SR}
N 1780 250 1780 500 {lab=VSS}
T {CSR: 0.2 pF, matches SP} 1760 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 260 0 0 {name=MT2 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 150 1730 230 {lab=SR}
C {lab_pin.sym} 1690 260 0 0 {name=l38 lab=NBD}
N 1730 260 1730 290 {lab=VSS}
N 1730 290 1730 500 {lab=VSS}
T {MT2: 1 uA replica tail} 1700 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 260 0 0 {name=MSRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1610 150 1610 230 {lab=SR}
C {lab_pin.sym} 1570 260 0 0 {name=l40 lab=ENB}
N 1610 260 1610 290 {lab=VSS}
N 1610 290 1610 500 {lab=VSS}
T {MSRD: holds SR
low, as MSPD} 1540 330 0 0 0.15 0.15 {}
N 2200 -280 2380 -280 {lab=DO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -440 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -440 0 0 {name=l50 lab=ENB}
N 2300 -440 2300 -470 {lab=VDD}
N 2300 -500 2300 -470 {lab=VDD}
T {MEN: opens the load
divider while EN is low} 2310 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 -350 0 0 {name=RA w=0.5u l=854u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 -410 2300 -380 {lab=VT}
N 2300 -320 2300 -280 {lab=DO}
T {RA: 440 kohm upper arm, DO sits near
0.4 VDD, in the middle of the window that
keeps MO2 and MNC saturated} 2230 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 -220 0 0 {name=RB w=0.5u l=610u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 -280 2300 -250 {lab=DO}
N 2300 -190 2300 500 {lab=VSS}
T {RB: 315 kohm lower arm, 185 kohm
on DO, the readout's gain} 2230 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MF l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 -280 2380 -100 {lab=DO}
N 2420 -70 2420 500 {lab=VSS}
N 2420 -100 2450 -100 {lab=DET}
N 2450 -100 2450 -160 {lab=DET}
N 2420 -160 2450 -160 {lab=DET}
N 2420 -300 2420 -130 {lab=DET}
T {MF: pad follower, own well on its source
for a gain near 1; wide, so that its VSG
at 32 uA leaves MFB saturated at 1.08 V} 2330 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -330 0 1 {name=MFB l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -330 2420 -360 {lab=VDD}
N 2420 -500 2420 -360 {lab=VDD}
T {MFB: 32 uA follower source, 4 x MFD,
slews the 1 pF pad in about 30 ns} 2430 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -330 0 0 {name=MFD l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2560 -330 2560 -360 {lab=VDD}
N 2560 -500 2560 -360 {lab=VDD}
N 2460 -330 2520 -330 {lab=PF}
N 2490 -330 2490 -270 {lab=PF}
N 2490 -270 2560 -270 {lab=PF}
N 2560 -300 2560 -200 {lab=PF}
T {MFD: follower bias diode} 2570 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -170 0 0 {name=MFN l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 0 {name=l54 lab=NBD}
N 2560 -170 2560 -140 {lab=VSS}
N 2560 -140 2560 500 {lab=VSS}
T {MFN: 8 uA, MDIO / 2.5, so DET powers up
within 300 ns at ss_cold} 2570 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -400 0 0 {name=MFU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -400 0 0 {name=l56 lab=EN}
N 2640 -400 2640 -430 {lab=VDD}
N 2640 -500 2640 -430 {lab=VDD}
N 2640 -370 2640 -270 {lab=PF}
N 2560 -270 2640 -270 {lab=PF}
T {MFU: holds PF at VDD, so MFB
is off, while EN is low} 2650 -360 0 0 0.15 0.15 {}
N 2450 -100 2450 0 {lab=DET}
N 2450 0 2520 0 {lab=DET}
C {opin.sym} 2520 0 0 0 {name=p1 lab=DET}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 80 0 0 {name=MDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 0 2500 50 {lab=DET}
C {lab_pin.sym} 2460 80 0 0 {name=l58 lab=ENB}
N 2500 80 2500 110 {lab=VSS}
N 2500 110 2500 500 {lab=VSS}
T {MDD: holds DET low
while EN is low} 2510 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -280 0 0 {name=l199 lab=DO}
C {lab_pin.sym} 1210 150 0 1 {name=l197 lab=SP}
C {lab_pin.sym} 1490 150 0 0 {name=l198 lab=SR}
N 1120 -500 1120 -450 {}
N 1120 -450 1120 -420 {}
N 1200 -500 1200 -450 {}
N 1200 -450 1200 -420 {}
N 1200 -250 1200 -220 {}
N 1200 -220 1200 500 {}
N 1160 -420 1160 -360 {}
N 1160 -360 1200 -360 {}
N 1200 -390 1200 -360 {}
N 1200 -360 1200 -280 {}
N 1120 -390 1120 -360 {}
N 1120 -360 1160 -360 {}
N 1320 -500 1320 -450 {}
N 1320 -450 1320 -420 {}
N 1200 -360 1240 -360 {}
N 1240 -360 1280 -360 {}
N 1280 -360 1280 -420 {}
N 1320 -390 1320 -180 {}
N 1320 -180 1320 -150 {}
N 1480 -180 1480 -150 {}
N 1320 -180 1400 -180 {}
N 1400 -180 1480 -180 {}
N 1400 -20 1400 -50 {}
N 1400 -180 1400 -80 {}
N 1540 30 1540 0 {}
N 1540 130 1540 100 {}
N 1960 -130 1960 -180 {}
N 1960 50 1960 80 {}
N 1960 80 1960 500 {}
N 1960 -70 1960 20 {}
N 2100 -130 2100 -180 {}
N 2100 50 2100 80 {}
N 2100 80 2100 500 {}
N 2100 -70 2100 20 {}
N 2200 -500 2200 -450 {}
N 2200 -450 2200 -420 {}
N 2200 -270 2200 -240 {}
N 2200 -240 2200 500 {}
N 2200 -390 2200 -300 {}
N 2160 -270 2160 -300 {}
N 2160 -300 2200 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=MPXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -420 0 0 {name=l200 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -420 0 0 {name=MPXT l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -250 0 0 {name=MXT l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -250 0 0 {name=l201 lab=NBD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=MPT l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -360 0 0 {name=l202 lab=PXT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -150 0 1 {name=MO1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -150 0 0 {name=MO2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 0 {name=l203 lab=SP}
C {lab_pin.sym} 1440 -150 0 1 {name=l204 lab=SR}
C {lab_pin.sym} 1320 -120 0 1 {name=l205 lab=NMD}
C {lab_pin.sym} 1480 -120 0 0 {name=l206 lab=DO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -50 0 0 {name=MTOD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -20 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1360 -50 0 0 {name=l208 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MNMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 30 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=l210 lab=ENB}
C {lab_pin.sym} 1540 -30 0 0 {name=l211 lab=NMD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 100 0 0 {name=MCBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 130 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 1500 100 0 0 {name=l213 lab=ENB}
C {lab_pin.sym} 1540 70 0 0 {name=l214 lab=NCB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -100 0 0 {name=MNCM l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -100 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1920 -100 0 0 {name=l216 lab=NCB}
C {lab_pin.sym} 1960 -180 0 0 {name=l217 lab=NMD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 50 0 0 {name=MNM l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 50 0 0 {name=l218 lab=NMD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -100 0 0 {name=MNC l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -100 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2060 -100 0 0 {name=l220 lab=NCB}
C {lab_pin.sym} 2100 -180 0 0 {name=l221 lab=DO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 50 0 0 {name=MNO l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 50 0 0 {name=l222 lab=NMD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -420 0 0 {name=MPCB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -420 0 0 {name=l223 lab=PXT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -270 0 0 {name=MCB l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -300 0 1 {name=l224 lab=NCB}
T {MPXU: holds PXT at VDD,
so MPT is off, while
EN is low} 960 -440 0 0 0.15 0.15 {}
T {MXT: IDET x 0.4
into MPXT} 1040 -200 0 0 0.15 0.15 {}
T {MPXT, MPT: 9 uA readout tail,
I_PTAT^2 / I_flat from bias_cgm} 1210 -470 0 0 0.15 0.15 {}
T {MO1, MO2: readout pair in weak
inversion at every corner, so its
gain is linear in the tail, wells
on the tail} 1230 -60 0 0 0.15 0.15 {}
T {MTOD: holds the tail
low while EN is low} 1290 20 0 0 0.15 0.15 {}
T {MNMD: holds NMD
low while EN is low} 1560 -20 0 0 0.15 0.15 {}
T {MCBD: holds NCB
low while EN is low} 1560 80 0 0 0.15 0.15 {}
T {MNCM, MNC: cascodes, so
the mirror does not load DO} 1900 -250 0 0 0.15 0.15 {}
T {MNM, MNO: mirror of the MO1
side into DO, 1 : 1} 1880 120 0 0 0.15 0.15 {}
T {MPCB, MCB:
cascode bias,
about 0.3 V
above VDS} 2210 -250 0 0 0.15 0.15 {}
