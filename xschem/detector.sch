v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While EN is low every node is held by a small switch, so the disabled detector has no floating node and draws no current.} -100 -620 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 280 -200 0 0 {name=l3 lab=VSS}
T {MSW: passes IDET while EN is high} 140 -260 0 0 0.15 0.15 {}
N 280 -170 280 -30 {lab=NBD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MDIO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 0 240 -60 {lab=NBD}
N 240 -60 280 -60 {lab=NBD}
N 280 30 280 500 {lab=VSS}
N 280 0 310 0 {lab=VSS}
N 310 0 310 500 {lab=VSS}
T {MDIO: IDET diode, 20 uA,
reference of every tail} 120 60 0 0 0.15 0.15 {}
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
C {sg13g2_pr/rppd.sym} 700 -330 0 0 {name=RV1 w=0.5u l=38.57u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 700 -390 700 -360 {lab=VBT}
T {RV1: 20 kohm, VB = 0.9 VDD keeps
the readout pair saturated at ss_hot} 480 -370 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 870 60 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 890 30 890 -500 {lab=VDD}
C {lab_pin.sym} 890 60 0 0 {name=l11 lab=VSS}
N 890 90 890 150 {lab=SP}
T {MD1: driven device, 1 uA,
gm/ID about 28 per volt} 860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 -250 0 0 {name=RG2 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1000 -300 1000 -280 {lab=VB}
N 1000 -220 1000 60 {lab=G2}
C {sg13g2_pr/cap_cmim.sym} 960 -150 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 960 -200 1000 -200 {lab=G2}
N 960 -200 960 -180 {lab=G2}
C {lab_pin.sym} 960 -120 0 0 {name=l12 lab=VSS}
T {CC2 to CC4: the same
load on every other gate} 920 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 30 1040 -500 {lab=VDD}
C {lab_pin.sym} 1040 60 0 0 {name=l13 lab=VSS}
N 1040 90 1040 150 {lab=SP}
N 890 150 1210 150 {lab=SP}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 900 150 900 190 {lab=SP}
N 900 250 900 500 {lab=VSS}
T {CSP: 0.2 pF, filters the
4.9 GHz ripple on SP} 860 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 260 0 0 {name=MT1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 150 970 230 {lab=SP}
C {lab_pin.sym} 930 260 0 0 {name=l15 lab=NBD}
N 970 260 970 290 {lab=VSS}
N 970 290 970 500 {lab=VSS}
T {MT1: 2 uA tail, MDIO / 10} 860 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 260 0 0 {name=MSPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1110 150 1110 230 {lab=SP}
C {lab_pin.sym} 1070 260 0 0 {name=l17 lab=ENB}
N 1110 260 1110 290 {lab=VSS}
N 1110 290 1110 500 {lab=VSS}
T {MSPD: holds SP low
while EN is low} 1060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 150 0 0 {name=MO1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 150 0 0 {name=l19 lab=VSS}
T {MO1, MO2: readout pair, 8 uA
each, gm/ID about 22 per volt} 1250 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 150 0 1 {name=MO2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 150 0 1 {name=l20 lab=VSS}
N 1250 180 1250 220 {lab=TO}
N 1250 220 1450 220 {lab=TO}
N 1450 180 1450 220 {lab=TO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 290 0 0 {name=MTO l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1350 220 1350 260 {lab=TO}
C {lab_pin.sym} 1310 290 0 0 {name=l21 lab=NBD}
N 1350 290 1350 320 {lab=VSS}
N 1350 320 1350 500 {lab=VSS}
T {MTO: 16 uA readout tail} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MTOD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 220 1420 350 {lab=TO}
C {lab_pin.sym} 1380 380 0 0 {name=l23 lab=ENB}
N 1420 380 1420 410 {lab=VSS}
N 1420 410 1420 500 {lab=VSS}
T {MTOD: holds the tail node
low while EN is low} 1430 400 0 0 0.15 0.15 {}
N 1250 -70 1250 120 {lab=PA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -100 0 0 {name=MPA1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1210 -100 1210 -40 {lab=PA1}
N 1210 -40 1250 -40 {lab=PA1}
N 1250 -130 1250 -500 {lab=VDD}
N 1250 -100 1250 -130 {lab=VDD}
T {MPA1, MPA2: wide for a low
VSG, keeps MO1 and MO2 saturated} 1250 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -170 0 1 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1150 -140 1150 -40 {lab=PA1}
N 1150 -40 1210 -40 {lab=PA1}
N 1150 -200 1150 -500 {lab=VDD}
C {lab_pin.sym} 1190 -170 0 1 {name=l26 lab=EN}
N 1150 -170 1150 -200 {lab=VDD}
C {lab_pin.sym} 1150 -40 0 1 {name=l28 lab=PA1}
T {MPU1, MPU2: hold PA1 and PA2
at VDD, so MPO1 and MPO2 are
off, while EN is low} 1080 -260 0 0 0.15 0.15 {}
N 1450 -70 1450 120 {lab=PA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 -100 0 1 {name=MPA2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1490 -100 1490 -40 {lab=PA2}
N 1490 -40 1450 -40 {lab=PA2}
N 1450 -130 1450 -500 {lab=VDD}
N 1450 -100 1450 -130 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -170 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1550 -140 1550 -40 {lab=PA2}
N 1490 -40 1550 -40 {lab=PA2}
N 1550 -200 1550 -500 {lab=VDD}
C {lab_pin.sym} 1510 -170 0 0 {name=l30 lab=EN}
N 1550 -170 1550 -200 {lab=VDD}
C {lab_pin.sym} 1550 -40 0 0 {name=l32 lab=PA2}
N 1490 150 1810 150 {lab=SR}
C {sg13g2_pr/rppd.sym} 1700 -250 0 0 {name=RG3 w=0.5u l=96.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1700 -300 1700 -280 {lab=VB}
N 1700 -220 1700 60 {lab=G3}
C {sg13g2_pr/cap_cmim.sym} 1740 -150 0 0 {name=CC3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1700 -200 1740 -200 {lab=G3}
N 1740 -200 1740 -180 {lab=G3}
C {lab_pin.sym} 1740 -120 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 1 {name=MR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 60 0 1 {name=MR2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1810 30 1810 -500 {lab=VDD}
C {lab_pin.sym} 1810 60 0 1 {name=l36 lab=VSS}
N 1810 90 1810 150 {lab=SR}
C {sg13g2_pr/cap_cmim.sym} 1780 220 0 0 {name=CSR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1780 150 1780 190 {lab=SR}
N 1780 250 1780 500 {lab=VSS}
T {CSR: 0.2 pF, matches SP} 1760 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 260 0 0 {name=MT2 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 150 1730 230 {lab=SR}
C {lab_pin.sym} 1690 260 0 0 {name=l38 lab=NBD}
N 1730 260 1730 290 {lab=VSS}
N 1730 290 1730 500 {lab=VSS}
T {MT2: 2 uA replica tail} 1700 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 260 0 0 {name=MSRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1610 150 1610 230 {lab=SR}
C {lab_pin.sym} 1570 260 0 0 {name=l40 lab=ENB}
N 1610 260 1610 290 {lab=VSS}
N 1610 290 1610 500 {lab=VSS}
T {MSRD: holds SR
low, as MSPD} 1540 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -380 0 0 {name=MPO2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 0 {name=l42 lab=PA2}
N 2060 -380 2060 -410 {lab=VDD}
N 2060 -500 2060 -410 {lab=VDD}
N 2060 -350 2060 -200 {lab=NM}
T {MPO2: 1 x MPA2 into NM} 1920 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -170 0 0 {name=MNM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -170 2020 -230 {lab=NM}
N 2020 -230 2060 -230 {lab=NM}
N 2060 -170 2060 -140 {lab=VSS}
N 2060 -140 2060 500 {lab=VSS}
T {MNM: nMOS diode
for the MO2 side} 1930 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -60 0 0 {name=MNMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -90 2000 -260 {lab=NM}
N 2000 -260 2060 -260 {lab=NM}
C {lab_pin.sym} 1960 -60 0 0 {name=l45 lab=ENB}
N 2000 -60 2000 -30 {lab=VSS}
N 2000 -30 2000 500 {lab=VSS}
T {MNMD: holds NM and MNO's
gate low while EN is low} 1900 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -170 0 0 {name=MNO l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2160 -170 2160 -230 {lab=NM}
N 2060 -230 2160 -230 {lab=NM}
N 2200 -170 2200 -140 {lab=VSS}
N 2200 -140 2200 500 {lab=VSS}
T {MNO: 3 x MNM out of DO} 2120 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -380 0 0 {name=MPO1 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -380 0 0 {name=l48 lab=PA1}
N 2200 -380 2200 -410 {lab=VDD}
N 2200 -500 2200 -410 {lab=VDD}
N 2200 -350 2200 -200 {lab=DO}
T {MPO1: 3 x MPA1 into DO} 2110 -460 0 0 0.15 0.15 {}
N 2200 -280 2380 -280 {lab=DO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -440 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -440 0 0 {name=l50 lab=ENB}
N 2300 -440 2300 -470 {lab=VDD}
N 2300 -500 2300 -470 {lab=VDD}
T {MEN: opens the load
divider while EN is low} 2310 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 -350 0 0 {name=RA w=0.5u l=1115u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 -410 2300 -380 {lab=VT}
N 2300 -320 2300 -280 {lab=DO}
T {RA: 575 kohm upper arm, DO sits
near VDD/5 to leave the follower headroom} 2230 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 -220 0 0 {name=RB w=0.5u l=280u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2300 -280 2300 -250 {lab=DO}
N 2300 -190 2300 500 {lab=VSS}
T {RB: 144 kohm lower arm, 115 kohm
on DO, which carries only about 60 fF} 2230 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MF l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 -280 2380 -100 {lab=DO}
N 2420 -70 2420 500 {lab=VSS}
N 2420 -100 2450 -100 {lab=DET}
N 2450 -100 2450 -160 {lab=DET}
N 2420 -160 2450 -160 {lab=DET}
N 2420 -300 2420 -130 {lab=DET}
T {MF: pad follower, own well on its source
for a gain near 1, 8 uA gives about
4 ns on the 1 pF pad} 2330 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -330 0 1 {name=MFB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -330 2420 -360 {lab=VDD}
N 2420 -500 2420 -360 {lab=VDD}
T {MFB: 8 uA follower source, 4 x MFD} 2430 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -330 0 0 {name=MFD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2560 -330 2560 -360 {lab=VDD}
N 2560 -500 2560 -360 {lab=VDD}
N 2460 -330 2520 -330 {lab=PF}
N 2490 -330 2490 -270 {lab=PF}
N 2490 -270 2560 -270 {lab=PF}
N 2560 -300 2560 -200 {lab=PF}
T {MFD: follower bias diode} 2570 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -170 0 0 {name=MFN l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 0 {name=l54 lab=NBD}
N 2560 -170 2560 -140 {lab=VSS}
N 2560 -140 2560 500 {lab=VSS}
T {MFN: 2 uA, MDIO / 10} 2570 -130 0 0 0.15 0.15 {}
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
