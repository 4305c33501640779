v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: common-gate input MCG with its sink, noise-cancelling gm_t and gm_c into the shared cascode MCS} -100 -620 0 0 0.25 0.25 {}
T {CWRXS: wire from the pad} -80 200 0 0 0.15 0.15 {}
T {CIN: 9.6 pF, bottom plate on the CG source} 90 60 0 0 0.15 0.15 {}
T {MCG: 80 fingers of 2u, 2 mA,
matched input at 44 ohm} 190 0 0 0 0.15 0.15 {}
T {RD: 225 ohm, drain load,
drop follows VDD through ICG} 190 -150 0 0 0.15 0.15 {}
T {CWCGD: CG drain wire} 500 50 0 0 0.15 0.15 {}
T {CGT: 0.5 pF, bottom plate on the gate side} 500 -100 0 0 0.15 0.15 {}
T {CWCGS: CG source wire} 470 170 0 0 0.15 0.15 {}
T {RGT: 10 kohm gate bias} 810 -75 0 0 0.15 0.15 {}
T {CGC: 2 pF, bottom plate on the gate side} 680 200 0 0 0.15 0.15 {}
T {RGC: 10 kohm gate bias} 660 15 0 0 0.15 0.15 {}
T {MGC: gm_c = 4.5 gm_t = gm_t R_D/Rs} 930 220 0 0 0.15 0.15 {}
T {MGT: gm_t, 0.4 mA,
20 times MGD} 1210 180 0 0 0.15 0.15 {}
T {MCS: shared cascode, 2.2 mA,
gate at the CG gate level} 1210 -140 0 0 0.15 0.15 {}
T {RVC: 20 kohm, keeps the tank off the CG gate} 860 -260 0 0 0.15 0.15 {}
T {CVC: 2 pF, cascode gate ground} 900 -130 0 0 0.15 0.15 {}
T {RFEED: 200 ohm, carries gm_t, gm_c and gm2} 1150 -440 0 0 0.15 0.15 {}
T {CWTANK: tank wire} 1210 -210 0 0 0.15 0.15 {}
T {MSK: 60 fingers of the diode MSD, 2 mA} 170 160 0 0 0.15 0.15 {}
T {RSK: 25 ohm, degenerates the sink} 410 300 0 0 0.15 0.15 {}
T {CNS: 2 pF, with RNS
a 4 MHz pole} 330 340 0 0 0.15 0.15 {}
T {RNS: 20 kohm, keeps MSD's noise off the sink} 170 180 0 0 0.15 0.15 {}
T {MSD: one sink finger, diode for ICG} 0 300 0 0 0.15 0.15 {}
T {RSD: 1.5 kohm, 60 x RSK} 0 370 0 0 0.15 0.15 {}
T {MGD: diode for IGM, density of MGT and MGC} 640 380 0 0 0.15 0.15 {}
N -100 -500 400 -500 {lab=VDD}
N 400 -500 1120 -500 {lab=VDD}
N 1120 -500 1450 -500 {lab=VDD}
N -100 500 60 500 {lab=VSS}
N 60 500 140 500 {lab=VSS}
N 140 500 220 500 {lab=VSS}
N 220 500 320 500 {lab=VSS}
N 320 500 400 500 {lab=VSS}
N 400 500 460 500 {lab=VSS}
N 460 500 620 500 {lab=VSS}
N 620 500 920 500 {lab=VSS}
N 920 500 1120 500 {lab=VSS}
N 1120 500 1200 500 {lab=VSS}
N 1200 500 1450 500 {lab=VSS}
N 0 100 60 100 {lab=RXS}
N 60 100 110 100 {lab=RXS}
N 60 100 60 120 {lab=RXS}
N 60 180 60 500 {lab=VSS}
N 140 130 140 500 {lab=VSS}
N 0 -220 340 -220 {lab=VGCG}
N 340 -220 980 -220 {lab=VGCG}
N 340 -220 340 40 {lab=VGCG}
N 340 40 360 40 {lab=VGCG}
N 400 -500 400 -130 {lab=VDD}
N 400 -70 400 -40 {lab=CGD}
N 400 -40 400 10 {lab=CGD}
N 400 -40 480 -40 {lab=CGD}
N 480 -40 530 -40 {lab=CGD}
N 480 -40 480 -30 {lab=CGD}
N 170 100 400 100 {lab=CGS}
N 400 70 400 100 {lab=CGS}
N 400 100 460 100 {lab=CGS}
N 460 100 620 100 {lab=CGS}
N 620 100 620 160 {lab=CGS}
N 620 160 670 160 {lab=CGS}
N 460 100 460 120 {lab=CGS}
N 460 180 460 500 {lab=VSS}
N 590 -40 800 -40 {lab=GT}
N 800 -40 1080 -40 {lab=GT}
N 1080 -40 1080 160 {lab=GT}
N 800 -40 800 -20 {lab=GT}
N 730 160 750 160 {lab=GC}
N 750 160 880 160 {lab=GC}
N 750 130 750 160 {lab=GC}
N 920 160 920 190 {lab=VSS}
N 920 190 920 500 {lab=VSS}
N 1120 160 1120 190 {lab=VSS}
N 1120 190 1120 500 {lab=VSS}
N 920 60 920 130 {lab=CSN}
N 920 60 1120 60 {lab=CSN}
N 1120 60 1120 130 {lab=CSN}
N 1120 -170 1120 60 {lab=CSN}
N 980 -220 980 -200 {lab=VGCG}
N 1040 -200 1060 -200 {lab=VCAS}
N 1060 -200 1080 -200 {lab=VCAS}
N 1060 -200 1060 -170 {lab=VCAS}
N 1120 -500 1120 -430 {lab=VDD}
N 1120 -370 1120 -300 {lab=TANK}
N 1120 -300 1120 -230 {lab=TANK}
N 1120 -300 1200 -300 {lab=TANK}
N 1200 -300 1300 -300 {lab=TANK}
N 1200 -300 1200 -280 {lab=TANK}
N 1200 -220 1200 500 {lab=VSS}
N 400 100 400 200 {lab=CGS}
N 400 260 400 300 {lab=SK}
N 400 360 400 500 {lab=VSS}
N 320 230 360 230 {lab=NS}
N 300 230 320 230 {lab=NS}
N 320 230 320 260 {lab=NS}
N 320 320 320 500 {lab=VSS}
N 0 230 220 230 {lab=ICG}
N 220 230 240 230 {lab=ICG}
N 220 230 220 250 {lab=ICG}
N 220 250 220 260 {lab=ICG}
N 180 250 180 290 {lab=ICG}
N 180 250 220 250 {lab=ICG}
N 220 320 220 350 {lab=SD}
N 220 410 220 500 {lab=VSS}
N 620 330 620 360 {lab=VSS}
N 620 360 620 500 {lab=VSS}
N 520 280 580 280 {lab=IGM}
N 580 280 620 280 {lab=IGM}
N 620 280 620 300 {lab=IGM}
N 580 280 580 330 {lab=IGM}
N 620 280 650 280 {lab=IGM}
N 650 50 650 280 {lab=IGM}
N 650 50 750 50 {lab=IGM}
N 750 50 800 50 {lab=IGM}
N 800 40 800 50 {lab=IGM}
N 750 50 750 70 {lab=IGM}
C {iopin.sym} -100 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 500 0 1 {name=p6 lab=VSS}
C {iopin.sym} 0 100 0 1 {name=p0 lab=RXS}
C {sg13g2_pr/cap_cpara.sym} 60 150 0 0 {name=CWRXS model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 140 100 3 0 {name=CIN model=cap_rfcmim lvs_model=rfcmim w=80e-6 l=80e-6 wfeed=5e-6 spiceprefix=X}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=VGCG}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=MCG l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RD w=10e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CWCGD model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -40 3 0 {name=CGT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 10 2 1 {name=RGT w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 460 150 0 0 {name=CWCGS model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 160 3 0 {name=CGC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=RGC w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MGC l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MGT l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCS l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1010 -200 3 0 {name=RVC w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1060 -140 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 -400 0 0 {name=RFEED w=10e-6 l=7.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {iopin.sym} 1300 -300 0 0 {name=p1 lab=TANK}
C {sg13g2_pr/cap_cpara.sym} 1200 -250 0 0 {name=CWTANK model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 230 0 0 {name=MSK l=0.2u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 330 0 0 {name=RSK w=20e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 320 290 0 0 {name=CNS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 270 230 3 0 {name=RNS w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {ipin.sym} 0 230 0 0 {name=p3 lab=ICG}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=MSD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 380 0 0 {name=RSD w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {ipin.sym} 520 280 0 0 {name=p4 lab=IGM}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 330 0 0 {name=MGD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 480 -40 0 0 {name=l2 lab=CGD}
C {lab_pin.sym} 480 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1060 -110 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 400 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 290 0 0 {name=l7 lab=VSS}
