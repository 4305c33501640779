v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=TANK}
C {opin.sym} -400 40 0 0 {name=p1 lab=RX}
C {ipin.sym} -400 80 0 0 {name=p2 lab=IBUF}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=BG}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=RX}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=RX}
T {MF: follower, body on its source, 2.5 mA} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=IBUF}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=IBUF}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
T {MB: IBUF diode, L 0.3 like the sink} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS l=0.3u w=125u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l8 lab=RX}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=IBUF}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {MS: 125 times MB, about 2.3 mA} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CIB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=IBUF}
C {lab_pin.sym} 900 30 0 0 {name=l13 lab=VSS}
T {CIB: holds the sink gate still against RX through its Cgd} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l14 lab=TANK}
C {lab_pin.sym} 0 330 0 0 {name=l15 lab=BG}
T {CB: 3.8 pF, passes 98 % of the tank swing} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RBT w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 300 330 0 0 {name=l17 lab=BG}
T {RBT: 20 kohm, with RBB puts the gate near 1 V} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RBB w=0.5e-6 l=173e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l18 lab=BG}
C {lab_pin.sym} 600 330 0 0 {name=l19 lab=VSS}
T {RBB: 90 kohm, light load on the tank} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CWBG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l20 lab=BG}
C {lab_pin.sym} 900 330 0 0 {name=l21 lab=VSS}
T {CWBG: gate wire} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWRX model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l22 lab=RX}
C {lab_pin.sym} 0 630 0 0 {name=l23 lab=VSS}
T {CWRX: RX wire} -60 660 0 0 0.15 0.15 {}
