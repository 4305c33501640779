v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: common-gate input MCG with its sink, noise-cancelling HBTs QGT and QGC into the shared cascode MCS} -100 -620 0 0 0.25 0.25 {}
T {CWRXS: wire from the pad} -80 200 0 0 0.15 0.15 {}
T {CIN: 18 pF, bottom plate on the CG source;
less series reactance, lower real part at RXS} 60 40 0 0 0.15 0.15 {}
T {MCG: 80 fingers of 2u, 1.7 mA,
matched input near 50 ohm} 190 0 0 0 0.15 0.15 {}
T {RD: 150 ohm, R_D = Rs gm_c / gm_t} 190 -150 0 0 0.15 0.15 {}
T {RGF: 20 kohm, keeps CGF off
the bias cell's replica loop} 350 -200 0 0 0.15 0.15 {}
T {CGF: 10 pF, holds the CG gate at RF,
about 5 ohm off the input's real part} 150 130 0 0 0.15 0.15 {}
T {CWCGD: CG drain wire} 500 50 0 0 0.15 0.15 {}
T {CGT: 0.5 pF, bottom plate on the base side} 500 -100 0 0 0.15 0.15 {}
T {RBT: 6.7 kohm, RBD / 4.5, as QGT carries
4.5 times QGD's current} 810 -75 0 0 0.15 0.15 {}
T {CWCGS: CG source wire} 470 170 0 0 0.15 0.15 {}
T {CGC: 2 pF, bottom plate on the base side} 640 200 0 0 0.15 0.15 {}
T {RBC: 3 kohm, RBD / 10} 660 15 0 0 0.15 0.15 {}
T {QGD: diode for IGM (100 uA, PTAT),
the density of QGC; QGD, QGC and QGT
with the model's self-heating off} 420 530 0 0 0.15 0.15 {}
T {RBD: 30 kohm, carries QGD's base current} 380 300 0 0 0.15 0.15 {}
T {CBD: 0.6 pF, bias node quiet at RF} 600 230 0 0 0.15 0.15 {}
T {QGC: gm_c, Nx = 10 at 10 IGM} 930 140 0 0 0.15 0.15 {}
T {QGT: gm_t, Nx = 7 with RET,
gm_c Rs / R_D} 1130 130 0 0 0.15 0.15 {}
T {RET: 30 ohm, gm_t RE near 0.5, holds QGT's
third order and mean current at large swing} 1140 250 0 0 0.15 0.15 {}
T {MCS: shared cascode, 1.3 mA,
own p-well} 1170 -170 0 0 0.15 0.15 {}
T {RVC, RVB: gate at 0.98 VDD, keeps the HBTs' VCE
above 0.4 V and MCS saturated at 1.08 V} 760 -300 0 0 0.15 0.15 {}
T {CVC: 2 pF, cascode gate ground} 1075 -125 0 0 0.15 0.15 {}
T {RFEED: 150 ohm, carries QGT, QGC and gm2,
sets the chain's gain} 1150 -440 0 0 0.15 0.15 {}
T {CWTANK: tank wire} 1280 -250 0 0 0.15 0.15 {}
T {MSK: 60 fingers, 15 x MSD} 410 210 0 0 0.15 0.15 {}
T {RSK: 30 ohm, degenerates the sink} 410 300 0 0 0.15 0.15 {}
T {RNS: 20 kohm, keeps MSD's noise off the sink} 170 180 0 0 0.15 0.15 {}
T {CNS: 2 pF, with RNS
a 4 MHz pole} 330 340 0 0 0.15 0.15 {}
T {MSD: four sink fingers, diode for ICG,
four for mismatch} 0 300 0 0 0.15 0.15 {}
T {RSD: 440 ohm, 15 x RSK} 0 370 0 0 0.15 0.15 {}
N 0 100 60 100 {lab=RXS}
N 60 100 110 100 {lab=RXS}
N 60 100 60 120 {lab=RXS}
N 60 180 60 500 {lab=VSS}
N 140 130 140 500 {lab=VSS}
N 0 -220 340 -220 {lab=VGCG}
N 340 -220 340 -170 {lab=VGCG}
N 340 -110 340 40 {lab=VGF}
N 340 40 360 40 {lab=VGF}
N 300 40 340 40 {lab=VGF}
N 300 40 300 60 {lab=VGF}
N 400 -500 400 -130 {lab=VDD}
N 400 -70 400 -40 {lab=CGD}
N 400 -40 400 10 {lab=CGD}
N 400 -40 480 -40 {lab=CGD}
N 480 -40 530 -40 {lab=CGD}
N 480 -40 480 -30 {lab=CGD}
N 590 -40 800 -40 {lab=GT}
N 800 -40 1080 -40 {lab=GT}
N 1080 -40 1080 160 {lab=GT}
N 800 -40 800 -20 {lab=GT}
N 800 40 800 50 {lab=IGM}
N 170 100 400 100 {lab=CGS}
N 400 70 400 100 {lab=CGS}
N 400 100 460 100 {lab=CGS}
N 460 100 620 100 {lab=CGS}
N 620 100 620 160 {lab=CGS}
N 620 160 670 160 {lab=CGS}
N 460 100 460 120 {lab=CGS}
N 400 100 400 200 {lab=CGS}
N 460 180 460 500 {lab=VSS}
N 730 160 750 160 {lab=GC}
N 750 160 880 160 {lab=GC}
N 750 130 750 160 {lab=GC}
N 520 280 560 280 {lab=IGM}
N 560 280 620 280 {lab=IGM}
N 620 280 650 280 {lab=IGM}
N 650 280 700 280 {lab=IGM}
N 650 50 650 280 {lab=IGM}
N 650 50 750 50 {lab=IGM}
N 750 50 800 50 {lab=IGM}
N 750 50 750 70 {lab=IGM}
N 620 280 620 350 {lab=IGM}
N 560 280 560 290 {lab=IGM}
N 560 350 560 380 {lab=BD}
N 560 380 580 380 {lab=BD}
N 620 410 620 500 {lab=VSS}
N 700 280 700 300 {lab=IGM}
N 700 360 700 500 {lab=VSS}
N 920 190 920 500 {lab=VSS}
N 1120 190 1120 220 {lab=ET}
N 1120 280 1120 500 {lab=VSS}
N 920 60 920 130 {lab=CSN}
N 920 60 1120 60 {lab=CSN}
N 1120 60 1120 130 {lab=CSN}
N 1120 -170 1120 60 {lab=CSN}
N 1120 -200 1150 -200 {lab=CSN}
N 1150 -200 1150 -170 {lab=CSN}
N 1150 -170 1120 -170 {lab=CSN}
N 980 -500 980 -200 {lab=VDD}
N 1040 -200 1060 -200 {lab=VCAS}
N 1060 -200 1080 -200 {lab=VCAS}
N 1060 -200 1060 -170 {lab=VCAS}
N 1040 -200 1040 -180 {lab=VCAS}
N 1040 -180 1000 -180 {lab=VCAS}
N 1000 -180 1000 -170 {lab=VCAS}
N 1120 -500 1120 -430 {lab=VDD}
N 1120 -370 1120 -300 {lab=TANK}
N 1120 -300 1120 -230 {lab=TANK}
N 1120 -300 1260 -300 {lab=TANK}
N 1260 -300 1300 -300 {lab=TANK}
N 1260 -300 1260 -280 {lab=TANK}
N 1260 -220 1260 500 {lab=VSS}
N 400 260 400 300 {lab=SK}
N 400 360 400 500 {lab=VSS}
N 300 230 320 230 {lab=NS}
N 320 230 360 230 {lab=NS}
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
N -100 -500 400 -500 {lab=VDD}
N 400 -500 980 -500 {lab=VDD}
N 980 -500 1120 -500 {lab=VDD}
N 1120 -500 1450 -500 {lab=VDD}
N -100 500 60 500 {lab=VSS}
N 60 500 140 500 {lab=VSS}
N 140 500 220 500 {lab=VSS}
N 220 500 320 500 {lab=VSS}
N 320 500 400 500 {lab=VSS}
N 400 500 460 500 {lab=VSS}
N 460 500 620 500 {lab=VSS}
N 620 500 700 500 {lab=VSS}
N 700 500 800 500 {lab=VSS}
N 800 500 920 500 {lab=VSS}
N 700 280 800 280 {lab=IGM}
N 800 280 800 320 {lab=IGM}
N 800 380 800 500 {lab=VSS}
N 920 500 1120 500 {lab=VSS}
N 1120 500 1260 500 {lab=VSS}
N 1260 500 1450 500 {lab=VSS}
C {iopin.sym} -100 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 500 0 1 {name=p6 lab=VSS}
C {iopin.sym} 0 100 0 1 {name=p0 lab=RXS}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=VGCG}
C {ipin.sym} 0 230 0 0 {name=p3 lab=ICG}
C {ipin.sym} 520 280 0 0 {name=p4 lab=IGM}
C {iopin.sym} 1300 -300 0 0 {name=p1 lab=TANK}
C {sg13g2_pr/cap_cpara.sym} 60 150 0 0 {name=CWRXS model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_rfcmim.sym} 140 100 3 0 {name=CIN model=cap_rfcmim lvs_model=rfcmim w=110e-6 l=110e-6 wfeed=5e-6 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 -140 0 0 {name=RGF w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 90 0 0 {name=CGF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=MCG l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RD w=10e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -40 0 0 {name=l2 lab=CGD}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CWCGD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -40 3 0 {name=CGT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 10 2 1 {name=RBT w=0.5e-6 l=12.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 460 150 0 0 {name=CWCGS model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 160 3 0 {name=CGC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 750 100 0 0 {name=RBC w=0.5e-6 l=5.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 600 380 0 0 {name=QGD model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 620 380 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 560 320 0 0 {name=RBD w=0.5e-6 l=57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 330 0 0 {name=CBD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 900 160 0 0 {name=QGC model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 920 160 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 160 0 0 {name=QGT model="npn13G2 selft=0" spiceprefix=X Nx=7}
C {lab_pin.sym} 1120 160 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 250 0 0 {name=RET w=10e-6 l=0.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCS l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1010 -200 3 0 {name=RVC w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1060 -140 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -140 0 0 {name=RVB w=0.5e-6 l=477e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -110 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 -400 0 0 {name=RFEED w=10e-6 l=5.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1260 -250 0 0 {name=CWTANK model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 230 0 0 {name=MSK l=0.2u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 330 0 0 {name=RSK w=20e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 270 230 3 0 {name=RNS w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 320 290 0 0 {name=CNS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=MSD l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/rppd.sym} 220 380 0 0 {name=RSD w=2e-6 l=3.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 350 0 0 {name=RBL w=0.5e-6 l=1970e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RBL: 1 Mohm, a DC
path for IGM while
QGD is cold and off} 810 400 0 0 0.15 0.15 {}
