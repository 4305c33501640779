v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=RXS}
C {iopin.sym} -400 40 0 0 {name=p1 lab=TANK}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VGCG}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCG l=0.2u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=TANK}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=VGCG}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=SRC}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {MCG: 80 fingers of 2u/0.2u at 1.2 mA, gm set for 50 ohm with Rsrc} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RSRC w=10e-6 l=7.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=SRC}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
T {RSRC: 190 ohm, 0.22 V at the source, loses less signal} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RFEED w=5e-6 l=7.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l7 lab=TANK}
T {RFEED: 417 ohm, about 0.6 V drop with the gm2 pair's share} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_rfcmim.sym} 900 0 0 0 {name=CIN1 model=cap_rfcmim lvs_model=rfcmim w=58e-6 l=58e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l8 lab=RXS}
C {lab_pin.sym} 900 30 0 0 {name=l9 lab=SRC}
C {lab_pin.sym} 870 0 0 1 {name=l10 lab=VSS}
T {CIN1: half of Cin, 5 pF} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 300 0 0 {name=CIN2 model=cap_rfcmim lvs_model=rfcmim w=58e-6 l=58e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=RXS}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=SRC}
C {lab_pin.sym} -30 300 0 1 {name=l13 lab=VSS}
T {CIN2: half of Cin, 5 pF} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CGATE model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l14 lab=VGCG}
C {lab_pin.sym} 300 330 0 0 {name=l15 lab=VSS}
T {CGATE: 3.8 pF, so the gate barely follows the source} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CWRXS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l16 lab=RXS}
C {lab_pin.sym} 600 330 0 0 {name=l17 lab=VSS}
T {CWRXS: wire from the pad} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CWSRC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l18 lab=SRC}
C {lab_pin.sym} 900 330 0 0 {name=l19 lab=VSS}
T {CWSRC: wire to the CG source} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWTANK model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l20 lab=TANK}
C {lab_pin.sym} 0 630 0 0 {name=l21 lab=VSS}
T {CWTANK: tank wire} -60 660 0 0 0.15 0.15 {}
