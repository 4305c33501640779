v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/draw_leaves.py} -400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=RXS}
C {iopin.sym} -400 40 0 0 {name=p1 lab=TANK}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VGCG}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ICG}
C {ipin.sym} -400 160 0 0 {name=p4 lab=IGM}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCG l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=CGD}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=VGCG}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CGS}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {MCG: 80 fingers of 2u, 2 mA, matched input at 44 ohm} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RD w=10e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=CGD}
T {RD: 225 ohm, drain load, drop follows VDD through ICG} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_rfcmim.sym} 600 0 0 0 {name=CIN model=cap_rfcmim lvs_model=rfcmim w=80e-6 l=80e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=RXS}
C {lab_pin.sym} 600 30 0 0 {name=l7 lab=CGS}
C {lab_pin.sym} 570 0 0 1 {name=l8 lab=VSS}
T {CIN: 9.6 pF, bottom plate on the CG source} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSK l=0.2u w=60u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=CGS}
C {lab_pin.sym} 880 0 0 1 {name=l10 lab=NS}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=SK}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
T {MSK: 60 fingers of the diode MSD, 2 mA} 840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSK w=20e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=SK}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=VSS}
T {RSK: 25 ohm, degenerates the sink} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSD l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=ICG}
C {lab_pin.sym} -20 300 0 1 {name=l16 lab=ICG}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=SD}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=VSS}
T {MSD: one sink finger, diode for ICG} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RSD w=0.5e-6 l=2.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 lab=SD}
C {lab_pin.sym} 300 330 0 0 {name=l20 lab=VSS}
T {RSD: 1.5 kohm, 60 x RSK} 240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RNS w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l21 lab=ICG}
C {lab_pin.sym} 600 330 0 0 {name=l22 lab=NS}
T {RNS: 20 kohm, keeps MSD's noise off the sink} 540 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CNS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l23 lab=NS}
C {lab_pin.sym} 900 330 0 0 {name=l24 lab=VSS}
T {CNS: 2 pF, with RNS a 4 MHz pole} 840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MGT l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=CSN}
C {lab_pin.sym} 1180 300 0 1 {name=l26 lab=GT}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=VSS}
T {MGT: gm_t, 0.4 mA, 20 times MGD} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CGT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=CGD}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=GT}
T {CGT: 0.5 pF, bottom plate on the gate side} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RGT w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l31 lab=IGM}
C {lab_pin.sym} 300 630 0 0 {name=l32 lab=GT}
T {RGT: 10 kohm gate bias} 240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MGC l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l33 lab=CSN}
C {lab_pin.sym} 580 600 0 1 {name=l34 lab=GC}
C {lab_pin.sym} 620 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=VSS}
T {MGC: gm_c = 4.5 gm_t = gm_t R_D/Rs} 540 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CGC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l37 lab=CGS}
C {lab_pin.sym} 900 630 0 0 {name=l38 lab=GC}
T {CGC: 2 pF, bottom plate on the gate side} 840 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RGC w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l39 lab=IGM}
C {lab_pin.sym} 1200 630 0 0 {name=l40 lab=GC}
T {RGC: 10 kohm gate bias} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MCS l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=TANK}
C {lab_pin.sym} -20 900 0 1 {name=l42 lab=VCAS}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=CSN}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VSS}
T {MCS: shared cascode, 2.2 mA, gate at the CG gate level} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MGD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l45 lab=IGM}
C {lab_pin.sym} 280 900 0 1 {name=l46 lab=IGM}
C {lab_pin.sym} 320 930 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l48 lab=VSS}
T {MGD: diode for IGM, density of MGT and MGC} 240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RVC w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l49 lab=VGCG}
C {lab_pin.sym} 600 930 0 0 {name=l50 lab=VCAS}
T {RVC: 20 kohm, keeps the tank off the CG gate} 540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CVC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l51 lab=VCAS}
C {lab_pin.sym} 900 930 0 0 {name=l52 lab=VSS}
T {CVC: 2 pF, cascode gate ground} 840 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RFEED w=10e-6 l=7.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1200 930 0 0 {name=l54 lab=TANK}
T {RFEED: 200 ohm, carries gm_t, gm_c and gm2} 1140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWRXS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l55 lab=RXS}
C {lab_pin.sym} 0 1230 0 0 {name=l56 lab=VSS}
T {CWRXS: wire from the pad} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CWCGS model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l57 lab=CGS}
C {lab_pin.sym} 300 1230 0 0 {name=l58 lab=VSS}
T {CWCGS: CG source wire} 240 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CWCGD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l59 lab=CGD}
C {lab_pin.sym} 600 1230 0 0 {name=l60 lab=VSS}
T {CWCGD: CG drain wire} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CWTANK model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l61 lab=TANK}
C {lab_pin.sym} 900 1230 0 0 {name=l62 lab=VSS}
T {CWTANK: tank wire} 840 1260 0 0 0.15 0.15 {}
