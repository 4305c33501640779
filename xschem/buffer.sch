v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -150 -300 700 -300 {lab=VDD}
N -150 300 700 300 {lab=VSS}
N -100 -120 0 -120 {lab=TANK}
N 0 -120 0 -90 {lab=TANK}
N 0 -30 0 0 {lab=BG}
N 0 0 100 0 {lab=BG}
N 100 -300 100 -230 {lab=VDD}
N 100 -170 100 -60 {lab=BG}
N 100 -60 100 0 {lab=BG}
N 100 0 100 60 {lab=BG}
N 100 60 100 120 {lab=BG}
N 100 -60 200 -60 {lab=BG}
N 40 60 100 60 {lab=BG}
N 40 60 40 120 {lab=BG}
N 40 180 40 300 {lab=VSS}
N 100 180 100 300 {lab=VSS}
N 240 -300 240 -90 {lab=VDD}
N 240 -30 240 40 {lab=RX}
N 240 40 240 120 {lab=RX}
N 240 -60 280 -60 {lab=RX}
N 280 -60 280 40 {lab=RX}
N 240 40 280 40 {lab=RX}
N 280 40 600 40 {lab=RX}
N 600 40 680 40 {lab=RX}
N 600 40 600 70 {lab=RX}
N 600 130 600 300 {lab=VSS}
N 240 180 240 300 {lab=VSS}
N 240 150 210 150 {lab=VSS}
N 210 150 210 300 {lab=VSS}
N 280 150 330 150 {lab=IBUF}
N 330 150 360 150 {lab=IBUF}
N 330 100 330 150 {lab=IBUF}
N 330 100 400 100 {lab=IBUF}
N 400 100 400 120 {lab=IBUF}
N 400 100 460 100 {lab=IBUF}
N 460 100 520 100 {lab=IBUF}
N 460 100 460 120 {lab=IBUF}
N 460 180 460 300 {lab=VSS}
N 400 180 400 300 {lab=VSS}
N 400 150 430 150 {lab=VSS}
N 430 150 430 300 {lab=VSS}
C {iopin.sym} -150 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} -150 300 0 1 {name=p4 lab=VSS}
C {iopin.sym} -100 -120 0 1 {name=p0 lab=TANK}
C {opin.sym} 680 40 0 0 {name=p1 lab=RX}
C {ipin.sym} 520 100 0 1 {name=p2 lab=IBUF}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=CB model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {CB: 3.8 pF, passes 98 % of the tank swing} -140 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RBT w=0.5e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RBT: 16 kohm, with RBB puts the gate at 0.89 VDD, so MS keeps 50 mV at 1.08 V} 110 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=RBB w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RBB: 137 kohm, light load on the tank} 110 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 150 0 0 {name=CWBG model=cparasitic C=5f spiceprefix=X}
T {CWBG: gate wire} -60 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=MF l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MF: follower, body on its source, 2.5 mA} 290 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 150 0 1 {name=MS l=0.3u w=125u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS: 125 times MB, about 2.3 mA} 130 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MB l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB: IBUF diode, L 0.3 like the sink} 330 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 150 0 0 {name=CIB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {CIB: holds the sink gate still against RX through its Cgd} 470 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=CWRX model=cparasitic C=20f spiceprefix=X}
T {CWRX: RX wire} 610 90 0 0 0.15 0.15 {}
