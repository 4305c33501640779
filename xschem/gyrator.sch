v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/draw_gyrator.py. Gyrator active inductor: L = C2/(gm1 gm2) on TANK, gm1 and the gm2 tail trimmed by TUNE[2:0]; the replica loop sets the tails.} -100 -560 0 0 0.3 0.3 {}
T {Common-mode reference} -60 -470 0 0 0.2 0.2 {}
T {Replica amplifier, two stages: MRA sees 28 mV more than MRB} 340 -470 0 0 0.2 0.2 {}
T {Cascode bias} 1010 -470 0 0 0.2 0.2 {}
T {gm1: TANK to X, bits 0 to 2} 1690 -470 0 0 0.2 0.2 {}
T {gm2 pair: X back to TANK, tail bits 0 to 2} 2840 -470 0 0 0.2 0.2 {}
C {iopin.sym} -100 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 500 0 1 {name=p6 lab=VSS}
C {ipin.sym} -100 300 0 0 {name=p1 lab=TUNE0}
C {ipin.sym} -100 340 0 0 {name=p2 lab=TUNE1}
C {ipin.sym} -100 380 0 0 {name=p3 lab=TUNE2}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=IGYR}
C {sg13g2_pr/cap_cmim.sym} -40 -140 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CVCM: 0.6 pF, quiet pair gates} -90 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=RDV w=1e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RDV: 28 mV test step, large against the pair's offset at ss_hot} 130 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MD w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD: at the pair's length, so IGYR tracks the pair's threshold} -90 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 -60 0 1 {name=l1 lab=VLO}
C {lab_pin.sym} 130 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 120 0 0 {name=RMD w=0.5e-6 l=30.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RMD: 15 kohm, lifts IGYR so the tails keep 0.25 V at every corner} -90 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 1 {name=PD w=24u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: mirror diode, wide so RMIR sits 0.5 V up for the pair} 300 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=PM w=24u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PM: mirror output into ERR} 640 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=MRA w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRA: replica pair at the gm2 pair's density, gate 28 mV above MRB} 290 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 490 0 0 0 {name=l3 lab=IGYR}
C {lab_pin.sym} 590 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 1 {name=MRB w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRB: replica pair, drain held at RMIR by the second stage} 640 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 730 0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 830 0 0 1 {name=l6 lab=VLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -130 0 0 {name=MIS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIS: half of IGYR over 2 x RMD, the current gm x 28 mV must match} 640 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 790 -130 0 0 {name=l7 lab=VLO}
C {lab_pin.sym} 870 -130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 -40 0 0 {name=RMS w=0.5e-6 l=61.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RMS: 2 x RMD} 870 -35 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 10 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 1 {name=MRT w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MRT: replica tail, sets the tails' current for gm2's f0} 440 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=P2 w=26u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2: second stage, PD's density so ERR settles at RMIR} 940 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 -360 0 0 {name=CERR model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {CERR: 0.3 pF dominant pole of the replica loop} 640 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -300 0 0 {name=l10 lab=ERR}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MDT w=5u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDT: tail diode, master of every tail} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 -180 0 0 {name=CTAIL model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CTAIL: 0.6 pF, keeps the tails' gate quiet at RF} 1000 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -270 0 0 {name=l11 lab=VTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=MGT w=3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGT: tail copy, sets gm1's current} 1110 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 1 {name=PG1 w=64u l=0.5u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PG1: turns the tail copy around, wide for a low Vdsat} 1010 -435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=PG2 w=64u l=0.5u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PG2: feeds the gm1 reference, 0.15 V under VDD at ss_cold} 1320 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 -180 0 0 {name=RCS w=1e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RCS: 7.3 kohm, cascode gate above G1REF, M1 and MG keep Vdsat + 50 mV} 1300 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -190 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CCAS: 0.6 pF cascode gate decoupling} 1480 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -80 0 0 {name=MGC w=3u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGC: holds MG at gm1's drain voltage, own p-well as MCAS} 1080 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -240 0 0 {name=l12 lab=CASG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 30 0 1 {name=MG w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MG: gm1 unit at the replica density} 1300 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 30 0 1 {name=l13 lab=G1REF}
C {iopin.sym} 1700 -140 0 1 {name=p0 lab=TANK}
C {sg13g2_pr/cap_cmim.sym} 1800 -110 0 0 {name=CC1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {CC1: 0.5 pF from the tank to gm1} 1690 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 120 0 0 {name=RG1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RG1: 10 kohm gm1 gate bias} 1630 170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 -340 0 0 {name=RSX w=4e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RSX: degenerates MPX, which quiets X} 1830 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -260 0 1 {name=MPX w=48u l=0.3u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPX: X load, a current source at RF} 1830 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MCAS w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCAS: keeps gm1's output conductance off X; own p-well, no body effect} 1830 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2140 -340 0 0 {name=CPX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CPX: 0.6 pF, holds the load gate at RF} 2170 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2140 -230 0 0 {name=RPX w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RPX: 40 kohm, MPX a diode at DC only} 2170 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2280 -230 0 0 {name=RPB w=0.5e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RPB: 65 kohm, with RPX holds X 1.6 x the load gate, between MPX's and MCAS's needs} 2310 -300 0 0 0.15 0.15 {}
C {lab_pin.sym} 2310 -200 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: gm1, always-on part, large so X noise is small on the tank} 1830 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M1B0 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B0: gm1 bit 0, small: X has no headroom for more} 2250 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=MS10 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS10: bit 0 switch} 2260 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2250 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2150 120 0 0 {name=l16 lab=TUNE0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M1B1 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B1: gm1 bit 1} 2450 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MS11 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS11: bit 1 switch} 2460 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2450 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2350 120 0 0 {name=l18 lab=TUNE1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M1B2 w=6u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1B2: gm1 bit 2} 2650 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=MS12 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS12: bit 2 switch} 2660 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 2650 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2550 120 0 0 {name=l20 lab=TUNE2}
C {sg13g2_pr/cap_cmim.sym} 2760 -90 0 0 {name=CX model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
T {CX: adds to C2, centres the codes in the chain} 2700 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2880 -110 0 0 {name=CCX model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {CCX: 0.34 pF, X to the pair} 2820 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2880 30 0 0 {name=RGA w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RGA: 40 kohm pair gate bias} 2900 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2880 90 0 1 {name=l21 lab=IGYR}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -40 0 0 {name=MA w=30u l=0.13u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MA: gm2 pair, wide so TS keeps the tails saturated at code 7} 3040 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -40 0 1 {name=MB w=30u l=0.13u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB: gm2 pair, returns current to the tank} 3300 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 3050 -40 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 3190 -40 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 3290 -40 0 1 {name=l24 lab=IGYR}
C {lab_pin.sym} 3220 -140 0 0 {name=l25 lab=TANK}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MT w=15u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT: tail, always-on part, sets code 0; tails 2.5 x wide for a low Vdsat} 3000 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 3040 160 0 0 {name=l26 lab=VTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MTB0 w=15u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB0: tail bit 0} 3350 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 220 0 0 {name=MST0 w=15u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST0: tail bit 0 switch} 3360 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 3350 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 3250 220 0 0 {name=l28 lab=TUNE0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MTB1 w=25u l=0.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB1: tail bit 1} 3550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 220 0 0 {name=MST1 w=25u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST1: tail bit 1 switch} 3560 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 3550 100 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3450 220 0 0 {name=l30 lab=TUNE1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=MTB2 w=120u l=0.5u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTB2: tail bit 2, large so code 7 passes 2.5 GHz at ss_hot} 3750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 220 0 0 {name=MST2 w=120u l=0.13u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MST2: tail bit 2 switch} 3760 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 3750 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 3650 220 0 0 {name=l32 lab=TUNE2}
N -100 -400 560 -400 {lab=VDD}
N 560 -400 760 -400 {lab=VDD}
N 760 -400 840 -400 {lab=VDD}
N 840 -400 920 -400 {lab=VDD}
N 920 -400 1100 -400 {lab=VDD}
N 1100 -400 1280 -400 {lab=VDD}
N 1280 -400 1990 -400 {lab=VDD}
N 1990 -400 2020 -400 {lab=VDD}
N 2020 -400 2140 -400 {lab=VDD}
N 2140 -400 3020 -400 {lab=VDD}
N 3020 -400 3800 -400 {lab=VDD}
N -100 500 -40 500 {lab=VSS}
N -40 500 100 500 {lab=VSS}
N 100 500 660 500 {lab=VSS}
N 660 500 920 500 {lab=VSS}
N 920 500 980 500 {lab=VSS}
N 980 500 1100 500 {lab=VSS}
N 1100 500 1280 500 {lab=VSS}
N 1280 500 1460 500 {lab=VSS}
N 1460 500 2020 500 {lab=VSS}
N 2020 500 2220 500 {lab=VSS}
N 2220 500 2420 500 {lab=VSS}
N 2420 500 2620 500 {lab=VSS}
N 2620 500 2760 500 {lab=VSS}
N 2760 500 3120 500 {lab=VSS}
N 3120 500 3320 500 {lab=VSS}
N 3320 500 3520 500 {lab=VSS}
N 3520 500 3720 500 {lab=VSS}
N 3720 500 3800 500 {lab=VSS}
N -40 -200 0 -200 {lab=IGYR}
N -40 -200 -40 -170 {lab=IGYR}
N -40 -110 -40 500 {lab=VSS}
N 0 -200 100 -200 {lab=IGYR}
N 100 -200 100 -180 {lab=IGYR}
N 100 -120 100 -60 {lab=VLO}
N 100 -60 100 -30 {lab=VLO}
N 60 -60 60 0 {lab=VLO}
N 60 -60 100 -60 {lab=VLO}
N 100 -60 160 -60 {lab=VLO}
N 100 0 130 0 {lab=VSS}
N 100 30 100 90 {lab=VSD}
N 100 150 100 500 {lab=VSS}
N 560 -400 560 -330 {lab=VDD}
N 760 -400 760 -330 {lab=VDD}
N 530 -300 560 -300 {lab=VDD}
N 530 -330 530 -300 {lab=VDD}
N 530 -330 560 -330 {lab=VDD}
N 760 -300 790 -300 {lab=VDD}
N 790 -330 790 -300 {lab=VDD}
N 760 -330 790 -330 {lab=VDD}
N 600 -300 720 -300 {lab=RMIR}
N 600 -300 600 -250 {lab=RMIR}
N 560 -250 600 -250 {lab=RMIR}
N 560 -270 560 -250 {lab=RMIR}
N 560 -250 560 -30 {lab=RMIR}
N 490 0 520 0 {lab=IGYR}
N 560 0 590 0 {lab=VSS}
N 760 -270 760 -200 {lab=ERR}
N 760 -200 760 -30 {lab=ERR}
N 730 0 760 0 {lab=VSS}
N 800 0 830 0 {lab=VLO}
N 790 -130 800 -130 {lab=VLO}
N 840 -130 870 -130 {lab=VSS}
N 840 -100 840 -70 {lab=VSI}
N 840 -10 840 10 {lab=VSS}
N 560 30 560 80 {lab=RTAIL}
N 560 80 660 80 {lab=RTAIL}
N 660 80 760 80 {lab=RTAIL}
N 760 30 760 80 {lab=RTAIL}
N 660 80 660 120 {lab=RTAIL}
N 630 150 660 150 {lab=VSS}
N 630 150 630 180 {lab=VSS}
N 630 180 660 180 {lab=VSS}
N 660 180 660 500 {lab=VSS}
N 920 -400 920 -330 {lab=VDD}
N 920 -300 950 -300 {lab=VDD}
N 950 -330 950 -300 {lab=VDD}
N 920 -330 950 -330 {lab=VDD}
N 840 -400 840 -390 {lab=VDD}
N 840 -300 880 -300 {lab=ERR}
N 840 -300 840 -200 {lab=ERR}
N 760 -200 840 -200 {lab=ERR}
N 840 -330 840 -300 {lab=ERR}
N 840 -200 840 -160 {lab=ERR}
N 920 -270 920 -230 {lab=VTAIL}
N 920 -230 920 -150 {lab=VTAIL}
N 920 -150 920 -130 {lab=VTAIL}
N 880 -150 880 -100 {lab=VTAIL}
N 880 -150 920 -150 {lab=VTAIL}
N 700 150 880 150 {lab=VTAIL}
N 880 -100 880 150 {lab=VTAIL}
N 920 -100 950 -100 {lab=VSS}
N 950 -100 950 -70 {lab=VSS}
N 920 -70 950 -70 {lab=VSS}
N 920 -70 920 500 {lab=VSS}
N 920 -230 980 -230 {lab=VTAIL}
N 980 -230 980 -210 {lab=VTAIL}
N 980 -230 1040 -230 {lab=VTAIL}
N 1040 -270 1040 -230 {lab=VTAIL}
N 980 -150 980 500 {lab=VSS}
N 1040 -230 1040 -100 {lab=VTAIL}
N 1040 -100 1060 -100 {lab=VTAIL}
N 1100 -400 1100 -330 {lab=VDD}
N 1280 -400 1280 -330 {lab=VDD}
N 1070 -300 1100 -300 {lab=VDD}
N 1070 -330 1070 -300 {lab=VDD}
N 1070 -330 1100 -330 {lab=VDD}
N 1280 -300 1310 -300 {lab=VDD}
N 1310 -330 1310 -300 {lab=VDD}
N 1280 -330 1310 -330 {lab=VDD}
N 1140 -300 1240 -300 {lab=PGB}
N 1140 -300 1140 -250 {lab=PGB}
N 1100 -250 1140 -250 {lab=PGB}
N 1100 -270 1100 -250 {lab=PGB}
N 1100 -250 1100 -130 {lab=PGB}
N 1100 -100 1130 -100 {lab=VSS}
N 1130 -100 1130 -70 {lab=VSS}
N 1100 -70 1130 -70 {lab=VSS}
N 1100 -70 1100 500 {lab=VSS}
N 1280 -270 1280 -240 {lab=CASG}
N 1280 -240 1280 -210 {lab=CASG}
N 1280 -240 1460 -240 {lab=CASG}
N 1460 -240 1950 -240 {lab=CASG}
N 1460 -240 1460 -220 {lab=CASG}
N 1460 -160 1460 500 {lab=VSS}
N 1200 -80 1240 -80 {lab=CASG}
N 1200 -240 1200 -80 {lab=CASG}
N 1200 -240 1280 -240 {lab=CASG}
N 1280 -80 1310 -80 {lab=DG}
N 1310 -80 1310 -50 {lab=DG}
N 1280 -50 1310 -50 {lab=DG}
N 1280 -150 1280 -130 {lab=G1REF}
N 1280 -130 1280 -110 {lab=G1REF}
N 1280 -130 1380 -130 {lab=G1REF}
N 1380 -130 1380 30 {lab=G1REF}
N 1320 30 1380 30 {lab=G1REF}
N 1380 30 1420 30 {lab=G1REF}
N 1420 30 1420 220 {lab=G1REF}
N 1420 220 1800 220 {lab=G1REF}
N 1280 -50 1280 0 {lab=DG}
N 1250 30 1280 30 {lab=VSS}
N 1250 30 1250 60 {lab=VSS}
N 1250 60 1280 60 {lab=VSS}
N 1280 60 1280 500 {lab=VSS}
N 1700 -140 1800 -140 {lab=TANK}
N 1800 -80 1800 60 {lab=G1}
N 1800 60 1800 90 {lab=G1}
N 1800 150 1800 220 {lab=G1REF}
N 2020 -400 2020 -370 {lab=VDD}
N 2020 -310 2020 -290 {lab=SX}
N 1990 -260 2020 -260 {lab=VDD}
N 1990 -400 1990 -260 {lab=VDD}
N 2020 -230 2020 -200 {lab=X}
N 2020 -200 2020 -180 {lab=X}
N 1950 -150 1980 -150 {lab=CASG}
N 1950 -240 1950 -150 {lab=CASG}
N 2020 -150 2050 -150 {lab=D1}
N 2050 -150 2050 -120 {lab=D1}
N 2020 -120 2050 -120 {lab=D1}
N 2140 -400 2140 -370 {lab=VDD}
N 2140 -310 2140 -260 {lab=PX}
N 2060 -260 2140 -260 {lab=PX}
N 2140 -260 2280 -260 {lab=PX}
N 2280 -200 2310 -200 {lab=VSS}
N 2020 -200 2140 -200 {lab=X}
N 2140 -200 2140 -140 {lab=X}
N 2140 -140 2760 -140 {lab=X}
N 2760 -140 2880 -140 {lab=X}
N 2020 -120 2020 -80 {lab=D1}
N 2020 -80 2020 -30 {lab=D1}
N 2020 0 2050 0 {lab=VSS}
N 2050 0 2050 30 {lab=VSS}
N 2020 30 2050 30 {lab=VSS}
N 2020 30 2020 500 {lab=VSS}
N 1800 60 1980 60 {lab=G1}
N 1980 0 1980 60 {lab=G1}
N 2020 -80 2220 -80 {lab=D1}
N 2220 -80 2220 -30 {lab=D1}
N 1980 60 2180 60 {lab=G1}
N 2180 0 2180 60 {lab=G1}
N 2220 0 2250 0 {lab=VSS}
N 2220 30 2220 90 {lab=S10}
N 2150 120 2180 120 {lab=TUNE0}
N 2220 120 2250 120 {lab=VSS}
N 2250 120 2250 150 {lab=VSS}
N 2220 150 2250 150 {lab=VSS}
N 2220 150 2220 500 {lab=VSS}
N 2220 -80 2420 -80 {lab=D1}
N 2420 -80 2420 -30 {lab=D1}
N 2180 60 2380 60 {lab=G1}
N 2380 0 2380 60 {lab=G1}
N 2420 0 2450 0 {lab=VSS}
N 2420 30 2420 90 {lab=S11}
N 2350 120 2380 120 {lab=TUNE1}
N 2420 120 2450 120 {lab=VSS}
N 2450 120 2450 150 {lab=VSS}
N 2420 150 2450 150 {lab=VSS}
N 2420 150 2420 500 {lab=VSS}
N 2420 -80 2620 -80 {lab=D1}
N 2620 -80 2620 -30 {lab=D1}
N 2380 60 2580 60 {lab=G1}
N 2580 0 2580 60 {lab=G1}
N 2620 0 2650 0 {lab=VSS}
N 2620 30 2620 90 {lab=S12}
N 2550 120 2580 120 {lab=TUNE2}
N 2620 120 2650 120 {lab=VSS}
N 2650 120 2650 150 {lab=VSS}
N 2620 150 2650 150 {lab=VSS}
N 2620 150 2620 500 {lab=VSS}
N 2760 -140 2760 -120 {lab=X}
N 2760 -60 2760 500 {lab=VSS}
N 2880 -80 2880 -40 {lab=GA}
N 2880 -40 2880 0 {lab=GA}
N 2880 60 2880 90 {lab=IGYR}
N 2880 -40 2980 -40 {lab=GA}
N 3020 -400 3020 -70 {lab=VDD}
N 3020 -40 3050 -40 {lab=VSS}
N 3190 -40 3220 -40 {lab=VSS}
N 3260 -40 3290 -40 {lab=IGYR}
N 3220 -140 3220 -70 {lab=TANK}
N 3020 -10 3020 30 {lab=TS}
N 3020 30 3120 30 {lab=TS}
N 3120 30 3220 30 {lab=TS}
N 3220 -10 3220 30 {lab=TS}
N 3120 30 3120 70 {lab=TS}
N 3120 100 3150 100 {lab=VSS}
N 3150 100 3150 130 {lab=VSS}
N 3120 130 3150 130 {lab=VSS}
N 3120 130 3120 500 {lab=VSS}
N 3080 100 3080 160 {lab=VTAIL}
N 3040 160 3080 160 {lab=VTAIL}
N 3220 30 3320 30 {lab=TS}
N 3320 30 3320 70 {lab=TS}
N 3080 160 3280 160 {lab=VTAIL}
N 3280 100 3280 160 {lab=VTAIL}
N 3320 100 3350 100 {lab=VSS}
N 3320 130 3320 190 {lab=ST0}
N 3250 220 3280 220 {lab=TUNE0}
N 3320 220 3350 220 {lab=VSS}
N 3350 220 3350 250 {lab=VSS}
N 3320 250 3350 250 {lab=VSS}
N 3320 250 3320 500 {lab=VSS}
N 3320 30 3520 30 {lab=TS}
N 3520 30 3520 70 {lab=TS}
N 3280 160 3480 160 {lab=VTAIL}
N 3480 100 3480 160 {lab=VTAIL}
N 3520 100 3550 100 {lab=VSS}
N 3520 130 3520 190 {lab=ST1}
N 3450 220 3480 220 {lab=TUNE1}
N 3520 220 3550 220 {lab=VSS}
N 3550 220 3550 250 {lab=VSS}
N 3520 250 3550 250 {lab=VSS}
N 3520 250 3520 500 {lab=VSS}
N 3520 30 3720 30 {lab=TS}
N 3720 30 3720 70 {lab=TS}
N 3480 160 3680 160 {lab=VTAIL}
N 3680 100 3680 160 {lab=VTAIL}
N 3720 100 3750 100 {lab=VSS}
N 3720 130 3720 190 {lab=ST2}
N 3650 220 3680 220 {lab=TUNE2}
N 3720 220 3750 220 {lab=VSS}
N 3750 220 3750 250 {lab=VSS}
N 3720 250 3750 250 {lab=VSS}
N 3720 250 3720 500 {lab=VSS}
