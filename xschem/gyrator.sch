v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/draw_gyrator.py} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 0 {name=p0 lab=TANK}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=TUNE0}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=TUNE1}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=TUNE2}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=IGYR}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -25 0 0 {name=RDV w=1e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RDV: 28 mV test step, large against the pair's offset at ss_hot} 70 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -85 0 0 {name=l0 lab=IGYR}
C {lab_pin.sym} 20 40 0 0 {name=l1 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 105 0 0 {name=MD w=1u l=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD: takes IGYR, sets the pair common mode} 70 55 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 105 0 1 {name=l2 lab=VCM}
C {lab_pin.sym} 50 105 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 40 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CVCM: 0.6 pF, quiet pair gates} 410 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 -20 0 0 {name=l4 lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -155 0 0 {name=PD w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: mirror diode of the replica amplifier, long for low CLM} 750 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -155 0 1 {name=l5 lab=RMIR}
C {lab_pin.sym} 730 -155 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 700 -90 0 0 {name=l7 lab=RMIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -25 0 0 {name=MRCB w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRCB: equal drain voltage on both halves} 750 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -25 0 1 {name=l8 lab=CASG}
C {lab_pin.sym} 730 -25 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 700 40 0 0 {name=l10 lab=DRB}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 105 0 0 {name=MRB w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRB: replica of one gm unit} 750 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 105 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 730 105 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 700 170 0 0 {name=l13 lab=RTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 235 0 0 {name=MRT w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRT: replica tail, master of every tail} 750 185 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 235 0 1 {name=l14 lab=VTAIL}
C {lab_pin.sym} 730 235 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -90 0 0 {name=PM w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PM: mirror output into VTAIL} 1090 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 -90 0 1 {name=l16 lab=RMIR}
C {lab_pin.sym} 1070 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1040 -25 0 0 {name=l18 lab=VTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 40 0 0 {name=MRCA w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRCA: as MRCB} 1090 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 40 0 1 {name=l19 lab=CASG}
C {lab_pin.sym} 1070 40 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1040 105 0 0 {name=l21 lab=DRA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 170 0 0 {name=MRA w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRA: replica unit, gate 28 mV above MRB} 1090 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 170 0 1 {name=l22 lab=IGYR}
C {lab_pin.sym} 1070 170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1040 230 0 0 {name=l24 lab=RTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=MIS w=1u l=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIS: half of IGYR, the current gm x 28 mV must match} 1430 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 40 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 1410 40 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1380 -20 0 0 {name=l27 lab=RMIR}
C {sg13g2_pr/cap_cmim.sym} 1720 40 0 0 {name=CTAIL model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CTAIL: 0.6 pF dominant pole of the replica loop} 1770 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -20 0 0 {name=l28 lab=VTAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -25 0 0 {name=PG1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PG1: turns the tail copy around} 2110 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 1980 -25 0 1 {name=l29 lab=PGB}
C {lab_pin.sym} 2090 -25 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2060 40 0 0 {name=l31 lab=PGB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 105 0 0 {name=MGT w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGT: half a replica tail} 2110 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 1980 105 0 1 {name=l32 lab=VTAIL}
C {lab_pin.sym} 2090 105 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -155 0 0 {name=PG2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PG2: feeds the gm1 reference} 2450 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -155 0 1 {name=l34 lab=PGB}
C {lab_pin.sym} 2430 -155 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2400 -90 0 0 {name=l36 lab=CASG}
C {sg13g2_pr/rppd.sym} 2400 -25 0 0 {name=RCS w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RCS: 10 kohm, cascode gate above G1REF} 2450 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 40 0 0 {name=l37 lab=G1REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 105 0 0 {name=MGC w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGC: holds MG at gm1's drain voltage} 2450 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 105 0 1 {name=l38 lab=CASG}
C {lab_pin.sym} 2430 105 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2400 170 0 0 {name=l40 lab=DG}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 235 0 0 {name=MG w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MG: gm1 unit at the replica density} 2450 185 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 235 0 1 {name=l41 lab=G1REF}
C {lab_pin.sym} 2430 235 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2740 40 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CCAS: 0.6 pF cascode gate decoupling} 2790 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2740 -20 0 0 {name=l43 lab=CASG}
C {sg13g2_pr/cap_cmim.sym} 3080 -25 0 0 {name=CC1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {CC1: 0.5 pF from the tank to gm1} 3130 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 3080 -85 0 0 {name=l44 lab=TANK}
C {lab_pin.sym} 3080 40 0 0 {name=l45 lab=G1}
C {sg13g2_pr/rppd.sym} 3080 105 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RG1: 10 kohm gm1 gate bias} 3130 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 3080 165 0 0 {name=l46 lab=G1REF}
C {sg13g2_pr/rppd.sym} 3420 -155 0 0 {name=RSX w=4e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSX: degenerates MPX, which quiets X} 3470 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 3420 -90 0 0 {name=l47 lab=SX}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -25 0 0 {name=MPX w=48u l=0.3u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPX: X load, a current source at RF} 3470 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 3340 -25 0 1 {name=l48 lab=PX}
C {lab_pin.sym} 3450 -25 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 3420 40 0 0 {name=l50 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 105 0 0 {name=MCAS w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCAS: keeps gm1's output conductance off X} 3470 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 3340 105 0 1 {name=l51 lab=CASG}
C {lab_pin.sym} 3450 105 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 3420 170 0 0 {name=l53 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 235 0 0 {name=M1 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: gm1, always-on part, large so X noise is small on the tank} 3470 185 0 0 0.15 0.15 {}
C {lab_pin.sym} 3340 235 0 1 {name=l54 lab=G1}
C {lab_pin.sym} 3450 235 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3760 -25 0 0 {name=CPX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CPX: 0.6 pF, holds the load gate at RF} 3810 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 40 0 0 {name=l56 lab=PX}
C {sg13g2_pr/rppd.sym} 3760 105 0 0 {name=RPX w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RPX: 40 kohm, MPX a diode at DC only} 3810 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 165 0 0 {name=l57 lab=X}
C {sg13g2_pr/rppd.sym} 4100 40 0 0 {name=RPB w=0.5e-6 l=320e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RPB: 160 kohm, with RPX holds X 1.25 x the load gate, 60 mV more for MCAS} 4150 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 4100 -20 0 0 {name=l58 lab=PX}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -25 0 0 {name=M1B0 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B0: gm1 bit 0, small: X has no headroom for more} 4490 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 4360 -25 0 1 {name=l59 lab=G1}
C {lab_pin.sym} 4470 -25 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 4440 -85 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 4440 40 0 0 {name=l62 lab=S10}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 105 0 0 {name=MS10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS10: bit 0 switch} 4490 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 4360 105 0 1 {name=l63 lab=TUNE0}
C {lab_pin.sym} 4470 105 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -25 0 0 {name=M1B1 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B1: gm1 bit 1} 4830 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 4700 -25 0 1 {name=l65 lab=G1}
C {lab_pin.sym} 4810 -25 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 4780 -85 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 4780 40 0 0 {name=l68 lab=S11}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 105 0 0 {name=MS11 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS11: bit 1 switch} 4830 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 4700 105 0 1 {name=l69 lab=TUNE1}
C {lab_pin.sym} 4810 105 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -25 0 0 {name=M1B2 w=6u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B2: gm1 bit 2} 5170 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 5040 -25 0 1 {name=l71 lab=G1}
C {lab_pin.sym} 5150 -25 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 5120 -85 0 0 {name=l73 lab=D1}
C {lab_pin.sym} 5120 40 0 0 {name=l74 lab=S12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 105 0 0 {name=MS12 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS12: bit 2 switch} 5170 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 5040 105 0 1 {name=l75 lab=TUNE2}
C {lab_pin.sym} 5150 105 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5460 40 0 0 {name=CX model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {CX: adds to C2, centres the codes in the chain} 5510 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 5460 -20 0 0 {name=l77 lab=X}
C {sg13g2_pr/cap_cmim.sym} 5800 -25 0 0 {name=CCX model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {CCX: 0.34 pF, X to the pair} 5850 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 5800 -85 0 0 {name=l78 lab=X}
C {lab_pin.sym} 5800 40 0 0 {name=l79 lab=GA}
C {sg13g2_pr/rppd.sym} 5800 105 0 0 {name=RGA w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RGA: 40 kohm pair gate bias} 5850 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 5800 165 0 0 {name=l80 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 -25 0 0 {name=MA w=30u l=0.13u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MA: gm2 pair, wide so TS keeps the tails saturated at code 7} 6190 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 6060 -25 0 1 {name=l81 lab=GA}
C {lab_pin.sym} 6170 -25 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 6140 40 0 0 {name=l83 lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6120 105 0 0 {name=MT w=6u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT: tail, always-on part, sets code 0} 6190 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 6060 105 0 1 {name=l84 lab=VTAIL}
C {lab_pin.sym} 6170 105 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 40 0 0 {name=MB w=30u l=0.13u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB: gm2 pair, returns current to the tank} 6530 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 6400 40 0 1 {name=l86 lab=VCM}
C {lab_pin.sym} 6510 40 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 6480 -20 0 0 {name=l88 lab=TANK}
C {lab_pin.sym} 6480 100 0 0 {name=l89 lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -25 0 0 {name=MTB0 w=6u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB0: tail bit 0} 6870 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 6740 -25 0 1 {name=l90 lab=VTAIL}
C {lab_pin.sym} 6850 -25 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 6820 -85 0 0 {name=l92 lab=TS}
C {lab_pin.sym} 6820 40 0 0 {name=l93 lab=ST0}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 105 0 0 {name=MST0 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST0: tail bit 0 switch} 6870 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 6740 105 0 1 {name=l94 lab=TUNE0}
C {lab_pin.sym} 6850 105 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7140 -25 0 0 {name=MTB1 w=10u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB1: tail bit 1} 7210 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 7080 -25 0 1 {name=l96 lab=VTAIL}
C {lab_pin.sym} 7190 -25 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 7160 -85 0 0 {name=l98 lab=TS}
C {lab_pin.sym} 7160 40 0 0 {name=l99 lab=ST1}
C {sg13g2_pr/sg13_lv_nmos.sym} 7140 105 0 0 {name=MST1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST1: tail bit 1 switch} 7210 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 7080 105 0 1 {name=l100 lab=TUNE1}
C {lab_pin.sym} 7190 105 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 -25 0 0 {name=MTB2 w=48u l=0.5u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB2: tail bit 2, large so code 7 passes 2.5 GHz at ss_hot} 7550 -75 0 0 0.15 0.15 {}
C {lab_pin.sym} 7420 -25 0 1 {name=l102 lab=VTAIL}
C {lab_pin.sym} 7530 -25 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 7500 -85 0 0 {name=l104 lab=TS}
C {lab_pin.sym} 7500 40 0 0 {name=l105 lab=ST2}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 105 0 0 {name=MST2 w=48u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST2: tail bit 2 switch} 7550 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 7420 105 0 1 {name=l106 lab=TUNE2}
C {lab_pin.sym} 7530 105 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -200 -560 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} -200 640 0 1 {name=l109 lab=VSS}
N 20 -85 20 -55 {lab=IGYR}
N 20 5 20 40 {lab=VCM}
N 20 40 20 75 {lab=VCM}
N -20 105 -60 105 {lab=VCM}
N 20 105 50 105 {lab=VSS}
N 20 135 20 640 {lab=VSS}
N 360 -20 360 10 {lab=VCM}
N 360 70 360 640 {lab=VSS}
N 660 -155 620 -155 {lab=RMIR}
N 700 -155 730 -155 {lab=VDD}
N 700 -560 700 -185 {lab=VDD}
N 700 -125 700 -90 {lab=RMIR}
N 700 -90 700 -55 {lab=RMIR}
N 660 -25 620 -25 {lab=CASG}
N 700 -25 730 -25 {lab=VSS}
N 700 5 700 40 {lab=DRB}
N 700 40 700 75 {lab=DRB}
N 660 105 620 105 {lab=VCM}
N 700 105 730 105 {lab=VSS}
N 700 135 700 170 {lab=RTAIL}
N 700 170 700 205 {lab=RTAIL}
N 660 235 620 235 {lab=VTAIL}
N 700 235 730 235 {lab=VSS}
N 700 265 700 640 {lab=VSS}
N 1000 -90 960 -90 {lab=RMIR}
N 1040 -90 1070 -90 {lab=VDD}
N 1040 -560 1040 -120 {lab=VDD}
N 1040 -60 1040 -25 {lab=VTAIL}
N 1040 -25 1040 10 {lab=VTAIL}
N 1000 40 960 40 {lab=CASG}
N 1040 40 1070 40 {lab=VSS}
N 1040 70 1040 105 {lab=DRA}
N 1040 105 1040 140 {lab=DRA}
N 1000 170 960 170 {lab=IGYR}
N 1040 170 1070 170 {lab=VSS}
N 1040 200 1040 230 {lab=RTAIL}
N 1340 40 1300 40 {lab=VCM}
N 1380 40 1410 40 {lab=VSS}
N 1380 -20 1380 10 {lab=RMIR}
N 1380 70 1380 640 {lab=VSS}
N 1720 -20 1720 10 {lab=VTAIL}
N 1720 70 1720 640 {lab=VSS}
N 2020 -25 1980 -25 {lab=PGB}
N 2060 -25 2090 -25 {lab=VDD}
N 2060 -560 2060 -55 {lab=VDD}
N 2060 5 2060 40 {lab=PGB}
N 2060 40 2060 75 {lab=PGB}
N 2020 105 1980 105 {lab=VTAIL}
N 2060 105 2090 105 {lab=VSS}
N 2060 135 2060 640 {lab=VSS}
N 2360 -155 2320 -155 {lab=PGB}
N 2400 -155 2430 -155 {lab=VDD}
N 2400 -560 2400 -185 {lab=VDD}
N 2400 -125 2400 -90 {lab=CASG}
N 2400 -90 2400 -55 {lab=CASG}
N 2400 5 2400 40 {lab=G1REF}
N 2400 40 2400 75 {lab=G1REF}
N 2360 105 2320 105 {lab=CASG}
N 2400 105 2430 105 {lab=VSS}
N 2400 135 2400 170 {lab=DG}
N 2400 170 2400 205 {lab=DG}
N 2360 235 2320 235 {lab=G1REF}
N 2400 235 2430 235 {lab=VSS}
N 2400 265 2400 640 {lab=VSS}
N 2740 -20 2740 10 {lab=CASG}
N 2740 70 2740 640 {lab=VSS}
N 3080 -85 3080 -55 {lab=TANK}
N 3080 5 3080 40 {lab=G1}
N 3080 40 3080 75 {lab=G1}
N 3080 135 3080 165 {lab=G1REF}
N 3420 -560 3420 -185 {lab=VDD}
N 3420 -125 3420 -90 {lab=SX}
N 3420 -90 3420 -55 {lab=SX}
N 3380 -25 3340 -25 {lab=PX}
N 3420 -25 3450 -25 {lab=VDD}
N 3420 5 3420 40 {lab=X}
N 3420 40 3420 75 {lab=X}
N 3380 105 3340 105 {lab=CASG}
N 3420 105 3450 105 {lab=VSS}
N 3420 135 3420 170 {lab=D1}
N 3420 170 3420 205 {lab=D1}
N 3380 235 3340 235 {lab=G1}
N 3420 235 3450 235 {lab=VSS}
N 3420 265 3420 640 {lab=VSS}
N 3760 -560 3760 -55 {lab=VDD}
N 3760 5 3760 40 {lab=PX}
N 3760 40 3760 75 {lab=PX}
N 3760 135 3760 165 {lab=X}
N 4100 -20 4100 10 {lab=PX}
N 4100 70 4100 640 {lab=VSS}
N 4400 -25 4360 -25 {lab=G1}
N 4440 -25 4470 -25 {lab=VSS}
N 4440 -85 4440 -55 {lab=D1}
N 4440 5 4440 40 {lab=S10}
N 4440 40 4440 75 {lab=S10}
N 4400 105 4360 105 {lab=TUNE0}
N 4440 105 4470 105 {lab=VSS}
N 4440 135 4440 640 {lab=VSS}
N 4740 -25 4700 -25 {lab=G1}
N 4780 -25 4810 -25 {lab=VSS}
N 4780 -85 4780 -55 {lab=D1}
N 4780 5 4780 40 {lab=S11}
N 4780 40 4780 75 {lab=S11}
N 4740 105 4700 105 {lab=TUNE1}
N 4780 105 4810 105 {lab=VSS}
N 4780 135 4780 640 {lab=VSS}
N 5080 -25 5040 -25 {lab=G1}
N 5120 -25 5150 -25 {lab=VSS}
N 5120 -85 5120 -55 {lab=D1}
N 5120 5 5120 40 {lab=S12}
N 5120 40 5120 75 {lab=S12}
N 5080 105 5040 105 {lab=TUNE2}
N 5120 105 5150 105 {lab=VSS}
N 5120 135 5120 640 {lab=VSS}
N 5460 -20 5460 10 {lab=X}
N 5460 70 5460 640 {lab=VSS}
N 5800 -85 5800 -55 {lab=X}
N 5800 5 5800 40 {lab=GA}
N 5800 40 5800 75 {lab=GA}
N 5800 135 5800 165 {lab=VCM}
N 6100 -25 6060 -25 {lab=GA}
N 6140 -25 6170 -25 {lab=VSS}
N 6140 -560 6140 -55 {lab=VDD}
N 6140 5 6140 40 {lab=TS}
N 6140 40 6140 75 {lab=TS}
N 6100 105 6060 105 {lab=VTAIL}
N 6140 105 6170 105 {lab=VSS}
N 6140 135 6140 640 {lab=VSS}
N 6440 40 6400 40 {lab=VCM}
N 6480 40 6510 40 {lab=VSS}
N 6480 -20 6480 10 {lab=TANK}
N 6480 70 6480 100 {lab=TS}
N 6780 -25 6740 -25 {lab=VTAIL}
N 6820 -25 6850 -25 {lab=VSS}
N 6820 -85 6820 -55 {lab=TS}
N 6820 5 6820 40 {lab=ST0}
N 6820 40 6820 75 {lab=ST0}
N 6780 105 6740 105 {lab=TUNE0}
N 6820 105 6850 105 {lab=VSS}
N 6820 135 6820 640 {lab=VSS}
N 7120 -25 7080 -25 {lab=VTAIL}
N 7160 -25 7190 -25 {lab=VSS}
N 7160 -85 7160 -55 {lab=TS}
N 7160 5 7160 40 {lab=ST1}
N 7160 40 7160 75 {lab=ST1}
N 7120 105 7080 105 {lab=TUNE1}
N 7160 105 7190 105 {lab=VSS}
N 7160 135 7160 640 {lab=VSS}
N 7460 -25 7420 -25 {lab=VTAIL}
N 7500 -25 7530 -25 {lab=VSS}
N 7500 -85 7500 -55 {lab=TS}
N 7500 5 7500 40 {lab=ST2}
N 7500 40 7500 75 {lab=ST2}
N 7460 105 7420 105 {lab=TUNE2}
N 7500 105 7530 105 {lab=VSS}
N 7500 135 7500 640 {lab=VSS}
N -200 -560 700 -560 {lab=VDD}
N 700 -560 1040 -560 {lab=VDD}
N 1040 -560 2060 -560 {lab=VDD}
N 2060 -560 2400 -560 {lab=VDD}
N 2400 -560 3420 -560 {lab=VDD}
N 3420 -560 3760 -560 {lab=VDD}
N 3760 -560 6140 -560 {lab=VDD}
N -200 640 20 640 {lab=VSS}
N 20 640 360 640 {lab=VSS}
N 360 640 700 640 {lab=VSS}
N 700 640 1380 640 {lab=VSS}
N 1380 640 1720 640 {lab=VSS}
N 1720 640 2060 640 {lab=VSS}
N 2060 640 2400 640 {lab=VSS}
N 2400 640 2740 640 {lab=VSS}
N 2740 640 3420 640 {lab=VSS}
N 3420 640 4100 640 {lab=VSS}
N 4100 640 4440 640 {lab=VSS}
N 4440 640 4780 640 {lab=VSS}
N 4780 640 5120 640 {lab=VSS}
N 5120 640 5460 640 {lab=VSS}
N 5460 640 6140 640 {lab=VSS}
N 6140 640 6820 640 {lab=VSS}
N 6820 640 7160 640 {lab=VSS}
N 7160 640 7500 640 {lab=VSS}
