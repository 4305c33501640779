v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=TANK}
C {ipin.sym} -400 40 0 0 {name=p1 lab=TUNE0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=TUNE1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=TUNE2}
C {ipin.sym} -400 160 0 0 {name=p4 lab=IGYR}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=VREF}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {MREF: 20 uA diode, 10 uA per um like gm1 and the tail} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RCAS w=1e-6 l=36.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=CASG}
T {RCAS: 9.5 kohm, cascode gate 0.19 V below VDD, as X is} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RLS2 w=1e-6 l=28.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=IGYR}
C {lab_pin.sym} 600 30 0 0 {name=l7 lab=VREF}
T {RLS2: 7.5 kohm, lifts the gm2 pair gates 0.15 V for the tail} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CREF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l8 lab=VREF}
C {lab_pin.sym} 900 30 0 0 {name=l9 lab=VSS}
T {CREF: keeps the diode's noise off gm1 and the tail} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=CASG}
C {lab_pin.sym} 0 330 0 0 {name=l11 lab=VSS}
T {CCAS: 0.6 pF cascode gate decoupling} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CMID model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l12 lab=IGYR}
C {lab_pin.sym} 300 330 0 0 {name=l13 lab=VSS}
T {CMID: 0.6 pF pair gate decoupling} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MCB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l14 lab=CASG}
C {lab_pin.sym} 580 300 0 1 {name=l15 lab=VREF}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l17 lab=VSS}
T {MCB: copy of MREF, 20 uA through RCAS} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MCAS l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l18 lab=X}
C {lab_pin.sym} 880 300 0 1 {name=l19 lab=CASG}
C {lab_pin.sym} 920 330 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 920 300 0 0 {name=l21 lab=VSS}
T {MCAS: cascode, keeps gm1's output conductance off X} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.13u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l22 lab=D1}
C {lab_pin.sym} -20 600 0 1 {name=l23 lab=G1}
C {lab_pin.sym} 20 630 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l25 lab=VSS}
T {M1: gm1, always-on part, about 0.3 mA at its low Vds} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M1B0 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 280 600 0 1 {name=l27 lab=G1}
C {lab_pin.sym} 320 630 0 0 {name=l28 lab=S0}
C {lab_pin.sym} 320 600 0 0 {name=l29 lab=VSS}
T {M1B0: gm1 bit 0, a fifth of M1} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M1B1 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 580 600 0 1 {name=l31 lab=G1}
C {lab_pin.sym} 620 630 0 0 {name=l32 lab=S1}
C {lab_pin.sym} 620 600 0 0 {name=l33 lab=VSS}
T {M1B1: gm1 bit 1, twice bit 0} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M1B2 l=0.13u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 880 600 0 1 {name=l35 lab=G1}
C {lab_pin.sym} 920 630 0 0 {name=l36 lab=S2}
C {lab_pin.sym} 920 600 0 0 {name=l37 lab=VSS}
T {M1B2: gm1 bit 2, four times bit 0} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSW0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l38 lab=S0}
C {lab_pin.sym} -20 900 0 1 {name=l39 lab=TUNE0}
C {lab_pin.sym} 20 930 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l41 lab=VSS}
T {MSW0: bit 0 switch, as wide as its branch} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MSW1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l42 lab=S1}
C {lab_pin.sym} 280 900 0 1 {name=l43 lab=TUNE1}
C {lab_pin.sym} 320 930 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l45 lab=VSS}
T {MSW1: bit 1 switch, as wide as its branch} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSW2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 580 900 0 1 {name=l47 lab=TUNE2}
C {lab_pin.sym} 620 930 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l49 lab=VSS}
T {MSW2: bit 2 switch, as wide as its branch} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 900 930 0 0 {name=l51 lab=G1}
T {RG1: 10 kohm gm1 gate bias, light load on G1} 840 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l52 lab=TANK}
C {lab_pin.sym} 0 1230 0 0 {name=l53 lab=G1}
T {CC1: 0.94 pF, several times gm1's gate load} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPX l=0.2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l54 lab=X}
C {lab_pin.sym} 280 1200 0 1 {name=l55 lab=PX}
C {lab_pin.sym} 320 1170 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 320 1200 0 0 {name=l57 lab=VDD}
T {MPX: X load, a diode at DC only, wide so X sits near 0.55 V} 240 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RPX w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l58 lab=X}
C {lab_pin.sym} 600 1230 0 0 {name=l59 lab=PX}
T {RPX: 30 kohm, X to load gate, little loss at X} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CPX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 900 1230 0 0 {name=l61 lab=PX}
T {CPX: 0.6 pF, holds the load gate at RF} 840 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MA l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -20 1500 0 1 {name=l63 lab=GA}
C {lab_pin.sym} 20 1530 0 0 {name=l64 lab=TL}
C {lab_pin.sym} 20 1500 0 0 {name=l65 lab=VSS}
T {MA: gm2 pair, L 0.2 to limit the DIBL imbalance} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MB l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l66 lab=TANK}
C {lab_pin.sym} 280 1500 0 1 {name=l67 lab=IGYR}
C {lab_pin.sym} 320 1530 0 0 {name=l68 lab=TL}
C {lab_pin.sym} 320 1500 0 0 {name=l69 lab=VSS}
T {MB: gm2 pair, output into the tank, about 0.2 mA} 240 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CCX model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l70 lab=X}
C {lab_pin.sym} 600 1530 0 0 {name=l71 lab=GA}
T {CCX: 0.34 pF, X to the pair} 540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=RGA w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l72 lab=IGYR}
C {lab_pin.sym} 900 1530 0 0 {name=l73 lab=GA}
T {RGA: 30 kohm pair gate bias, light load on X} 840 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l74 lab=TL}
C {lab_pin.sym} -20 1800 0 1 {name=l75 lab=VREF}
C {lab_pin.sym} 20 1830 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l77 lab=VSS}
T {MT: tail, always-on part, about 0.42 mA} -60 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MTB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l78 lab=TL}
C {lab_pin.sym} 280 1800 0 1 {name=l79 lab=VREF}
C {lab_pin.sym} 320 1830 0 0 {name=l80 lab=ST0}
C {lab_pin.sym} 320 1800 0 0 {name=l81 lab=VSS}
T {MTB0: tail bit 0, 4 % steps, keeps the tank current steady} 240 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MTB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l82 lab=TL}
C {lab_pin.sym} 580 1800 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 620 1830 0 0 {name=l84 lab=ST1}
C {lab_pin.sym} 620 1800 0 0 {name=l85 lab=VSS}
T {MTB1: tail bit 1, twice bit 0} 540 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MTB2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l86 lab=TL}
C {lab_pin.sym} 880 1800 0 1 {name=l87 lab=VREF}
C {lab_pin.sym} 920 1830 0 0 {name=l88 lab=ST2}
C {lab_pin.sym} 920 1800 0 0 {name=l89 lab=VSS}
T {MTB2: tail bit 2, four times bit 0} 840 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MST0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l90 lab=ST0}
C {lab_pin.sym} -20 2100 0 1 {name=l91 lab=TUNE0}
C {lab_pin.sym} 20 2130 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l93 lab=VSS}
T {MST0: tail bit 0 switch} -60 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MST1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l94 lab=ST1}
C {lab_pin.sym} 280 2100 0 1 {name=l95 lab=TUNE1}
C {lab_pin.sym} 320 2130 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 320 2100 0 0 {name=l97 lab=VSS}
T {MST1: tail bit 1 switch} 240 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MST2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l98 lab=ST2}
C {lab_pin.sym} 580 2100 0 1 {name=l99 lab=TUNE2}
C {lab_pin.sym} 620 2130 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l101 lab=VSS}
T {MST2: tail bit 2 switch} 540 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2100 0 0 {name=CWX model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l102 lab=X}
C {lab_pin.sym} 900 2130 0 0 {name=l103 lab=VSS}
T {CWX: X wire} 840 2160 0 0 0.15 0.15 {}
