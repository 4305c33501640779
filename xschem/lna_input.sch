v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: common-gate input MCG with its sink, noise-cancelling gm_t and gm_c into the shared cascode MCS} -100 -620 0 0 0.25 0.25 {}
N -100 -500 1200 -500 {lab=VDD}
N -100 500 1200 500 {lab=VSS}
C {iopin.sym} -100 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 500 0 1 {name=p6 lab=VSS}
C {iopin.sym} 0 100 0 1 {name=p0 lab=RXS}
N 0 100 60 100 {lab=RXS}
N 60 100 110 100 {lab=RXS}
C {sg13g2_pr/cap_cpara.sym} 60 130 0 0 {name=CWRXS model=cparasitic C=20f spiceprefix=X}
N 60 160 60 500 {lab=VSS}
T {CWRXS: wire from the pad} -40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_rfcmim.sym} 140 100 3 0 {name=CIN model=cap_rfcmim lvs_model=rfcmim w=80e-6 l=80e-6 wfeed=5e-6 spiceprefix=X}
N 140 130 140 500 {lab=VSS}
T {CIN: 9.6 pF, bottom plate on the CG source} 90 60 0 0 0.15 0.15 {}
N 170 100 400 100 {lab=CGS}
C {ipin.sym} 0 40 0 0 {name=p2 lab=VGCG}
N 0 40 360 40 {lab=VGCG}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=MCG l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l1 lab=VSS}
T {MCG: 80 fingers of 2u, 2 mA, matched input at 44 ohm} 180 -20 0 0 0.15 0.15 {}
N 400 70 400 100 {lab=CGS}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RD w=10e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RD: 225 ohm, drain load, drop follows VDD through ICG} 180 -160 0 0 0.15 0.15 {}
N 400 -500 400 -130 {lab=VDD}
N 400 -70 400 -40 {lab=CGD}
N 400 -40 400 10 {lab=CGD}
N 400 -40 480 -40 {lab=CGD}
N 480 -40 530 -40 {lab=CGD}
C {lab_pin.sym} 480 -40 0 0 {name=l2 lab=CGD}
C {sg13g2_pr/cap_cpara.sym} 480 -10 0 0 {name=CWCGD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 20 0 0 {name=l3 lab=VSS}
T {CWCGD: CG drain wire} 500 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 -40 3 0 {name=CGT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {CGT: 0.5 pF, bottom plate on the gate side} 500 -100 0 0 0.15 0.15 {}
N 590 -40 700 -40 {lab=GT}
N 700 -40 980 -40 {lab=GT}
N 980 -40 980 160 {lab=GT}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RGT w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l4 lab=IGM}
N 700 -70 700 -40 {lab=GT}
T {RGT: 10 kohm gate bias} 720 -110 0 0 0.15 0.15 {}
N 400 100 460 100 {lab=CGS}
N 460 100 620 100 {lab=CGS}
N 620 100 620 160 {lab=CGS}
N 620 160 670 160 {lab=CGS}
C {sg13g2_pr/cap_cpara.sym} 460 130 0 0 {name=CWCGS model=cparasitic C=20f spiceprefix=X}
N 460 160 460 500 {lab=VSS}
T {CWCGS: CG source wire} 470 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 160 3 0 {name=CGC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {CGC: 2 pF, bottom plate on the gate side} 640 200 0 0 0.15 0.15 {}
N 730 160 750 160 {lab=GC}
N 750 160 780 160 {lab=GC}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=RGC w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 70 0 0 {name=l5 lab=IGM}
N 750 130 750 160 {lab=GC}
T {RGC: 10 kohm gate bias} 660 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MGC l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 160 0 0 {name=l6 lab=VSS}
N 820 190 820 500 {lab=VSS}
T {MGC: gm_c = 4.5 gm_t = gm_t R_D/Rs} 830 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MGT l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 160 0 0 {name=l7 lab=VSS}
N 1020 190 1020 500 {lab=VSS}
T {MGT: gm_t, 0.4 mA, 20 times MGD} 1030 220 0 0 0.15 0.15 {}
N 820 130 820 60 {lab=CSN}
N 820 60 1020 60 {lab=CSN}
N 1020 60 1020 130 {lab=CSN}
N 1020 -170 1020 60 {lab=CSN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MCS l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l8 lab=VSS}
T {MCS: shared cascode, 2.2 mA, gate at the CG gate level} 1050 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 910 -200 3 0 {name=RVC w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -200 0 1 {name=l9 lab=VGCG}
T {RVC: 20 kohm, keeps the tank off the CG gate} 760 -260 0 0 0.15 0.15 {}
N 940 -200 960 -200 {lab=VCAS}
N 960 -200 980 -200 {lab=VCAS}
N 960 -200 960 -170 {lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} 960 -140 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -110 0 1 {name=l10 lab=VSS}
T {CVC: 2 pF, cascode gate ground} 800 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 -400 0 0 {name=RFEED w=10e-6 l=7.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RFEED: 200 ohm, carries gm_t, gm_c and gm2} 1050 -440 0 0 0.15 0.15 {}
N 1020 -500 1020 -430 {lab=VDD}
N 1020 -370 1020 -300 {lab=TANK}
N 1020 -300 1020 -230 {lab=TANK}
N 1020 -300 1100 -300 {lab=TANK}
N 1100 -300 1200 -300 {lab=TANK}
C {iopin.sym} 1200 -300 0 0 {name=p1 lab=TANK}
C {sg13g2_pr/cap_cpara.sym} 1100 -270 0 0 {name=CWTANK model=cparasitic C=15f spiceprefix=X}
N 1100 -240 1100 500 {lab=VSS}
T {CWTANK: tank wire} 1110 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 230 0 0 {name=MSK l=0.2u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l11 lab=VSS}
T {MSK: 60 fingers of the diode MSD, 2 mA} 250 150 0 0 0.15 0.15 {}
N 400 100 400 200 {lab=CGS}
N 400 260 400 300 {lab=SK}
C {sg13g2_pr/rppd.sym} 400 330 0 0 {name=RSK w=20e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 360 400 500 {lab=VSS}
T {RSK: 25 ohm, degenerates the sink} 410 300 0 0 0.15 0.15 {}
N 360 230 320 230 {lab=NS}
N 300 230 320 230 {lab=NS}
N 320 230 320 260 {lab=NS}
C {sg13g2_pr/cap_cmim.sym} 320 290 0 0 {name=CNS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
N 320 320 320 500 {lab=VSS}
T {CNS: 2 pF, with RNS a 4 MHz pole} 250 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 270 230 3 0 {name=RNS w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RNS: 20 kohm, keeps MSD's noise off the sink} 170 180 0 0 0.15 0.15 {}
C {ipin.sym} 0 230 0 0 {name=p3 lab=ICG}
N 0 230 220 230 {lab=ICG}
N 220 230 240 230 {lab=ICG}
N 220 230 220 250 {lab=ICG}
N 220 250 220 260 {lab=ICG}
N 180 290 180 250 {lab=ICG}
N 180 250 220 250 {lab=ICG}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=MSD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l12 lab=VSS}
T {MSD: one sink finger, diode for ICG} 0 300 0 0 0.15 0.15 {}
N 220 320 220 350 {lab=SD}
C {sg13g2_pr/rppd.sym} 220 380 0 0 {name=RSD w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 220 410 220 500 {lab=VSS}
T {RSD: 1.5 kohm, 60 x RSK} 0 370 0 0 0.15 0.15 {}
C {ipin.sym} 520 280 0 0 {name=p4 lab=IGM}
N 520 280 580 280 {lab=IGM}
N 580 280 620 280 {lab=IGM}
N 620 280 620 300 {lab=IGM}
N 580 330 580 280 {lab=IGM}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 330 0 0 {name=MGD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l13 lab=VSS}
N 620 360 620 500 {lab=VSS}
T {MGD: diode for IGM, density of MGT and MGC} 640 380 0 0 0.15 0.15 {}
