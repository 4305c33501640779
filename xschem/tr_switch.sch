v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series-shunt T/R switch with loopback attenuator. Every node sits at 0 V DC, gates swing 0 to VDD.} -300 -420 0 0 0.3 0.3 {}
T {Bodies sit at VSS. With the 10 kohm gate resistors P1dB is about 12 dBm at tt, so no body float is used.} -300 -380 0 0 0.2 0.2 {}
N -300 -20 -200 -20 {lab=TX}
N -200 -20 -130 -20 {lab=TX}
N -130 -20 -100 -20 {lab=TX}
N -100 -20 -30 -20 {lab=TX}
N 30 -20 150 -20 {lab=ANT}
N 150 -20 200 -20 {lab=ANT}
N 200 -20 240 -20 {lab=ANT}
N 240 -20 270 -20 {lab=ANT}
N 330 -20 500 -20 {lab=RXS}
N 500 -20 560 -20 {lab=RXS}
N 560 -20 590 -20 {lab=RXS}
N 590 -20 640 -20 {lab=RXS}
N 150 -20 150 -150 {lab=ANT}
N -300 400 -200 400 {lab=VSS}
N -200 400 -170 400 {lab=VSS}
N -170 400 -130 400 {lab=VSS}
N -130 400 200 400 {lab=VSS}
N 200 400 240 400 {lab=VSS}
N 240 400 500 400 {lab=VSS}
N 500 400 530 400 {lab=VSS}
N 530 400 590 400 {lab=VSS}
N 590 400 640 400 {lab=VSS}
N -200 -20 -200 70 {lab=TX}
N -200 130 -200 400 {lab=VSS}
N -200 100 -170 100 {lab=VSS}
N -170 100 -170 400 {lab=VSS}
N -260 170 -260 100 {lab=gate_txsh}
N -260 100 -240 100 {lab=gate_txsh}
N -260 230 -260 300 {lab=GTXSH}
N 0 20 0 50 {lab=gate_tx}
N 0 110 0 300 {lab=GTX}
N 300 20 300 50 {lab=gate_rx}
N 300 110 300 300 {lab=GRX}
N 500 -20 500 70 {lab=RXS}
N 500 130 500 400 {lab=VSS}
N 500 100 530 100 {lab=VSS}
N 530 100 530 400 {lab=VSS}
N 440 170 440 100 {lab=gate_rxsh}
N 440 100 460 100 {lab=gate_rxsh}
N 440 230 440 300 {lab=GRXSH}
N -100 -20 -100 -250 {lab=TX}
N -100 -250 -80 -250 {lab=TX}
N -20 -250 60 -250 {lab=A}
N 60 -250 420 -250 {lab=A}
N 60 -250 60 -230 {lab=A}
N 480 -250 560 -250 {lab=RXS}
N 560 -250 560 -20 {lab=RXS}
N 450 -210 450 -180 {lab=gate_lb}
N 450 -120 450 -90 {lab=GLB}
N 200 -20 200 30 {lab=ANT}
N 200 90 200 400 {lab=VSS}
N -130 -20 -130 30 {lab=TX}
N -130 90 -130 400 {lab=VSS}
N 240 -20 240 30 {lab=ANT}
N 240 90 240 400 {lab=VSS}
N 590 -20 590 30 {lab=RXS}
N 590 90 590 400 {lab=VSS}
C {iopin.sym} -300 -20 0 1 {name=p1 lab=TX}
C {iopin.sym} 150 -150 3 0 {name=p2 lab=ANT}
C {iopin.sym} 640 -20 0 0 {name=p3 lab=RXS}
C {ipin.sym} 0 300 1 0 {name=p4 lab=GTX}
C {ipin.sym} -260 300 1 0 {name=p5 lab=GTXSH}
C {ipin.sym} 300 300 1 0 {name=p6 lab=GRX}
C {ipin.sym} 440 300 1 0 {name=p7 lab=GRXSH}
C {ipin.sym} 450 -90 1 0 {name=p8 lab=GLB}
C {iopin.sym} -300 400 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 3 0 {name=Mtx
l=0.13u
w=110u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -20 3 0 {name=l4 lab=VSS}
T {Mtx: 110 um, about 5.5 ohm on at tt,
0.77 dB TX to ANT (0.96 ss_hot) with
the pad and the divider's load; its
off capacitance sits on ANT in RX} -60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 3 0 {name=Mrx
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -20 3 0 {name=l8 lab=VSS}
T {Mrx: 100 um, about 6 ohm on,
its loss comes ahead of the
LNA noise} 260 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=Mtxsh
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Mtxsh: 40 um, about 15 ohm on,
kept small because it
loads TX when off} -340 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=Mrxsh
l=0.13u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {Mrxsh: 25 um, about 24 ohm on,
the narrowest that keeps 45 dB
isolation and the loopback's
leakage 40 dB down} 540 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -230 3 0 {name=Mlb
l=0.13u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 450 -250 3 0 {name=l20 lab=VSS}
T {Mlb: 50 um, half of Mrx to take
its off capacitance off RXS; its
12 ohm on adds to the loopback
source, which the scale absorbs} 480 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 80 2 0 {name=Rgtx
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Gate resistors: 10 kohm, far above
the gate reactance at 2.4 GHz,
so the gate follows the channel} 20 160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 80 2 0 {name=Rgrx
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -260 200 2 0 {name=Rgtxsh
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 440 200 2 0 {name=Rgrxsh
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 450 -150 2 0 {name=Rglb
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -50 -250 3 0 {name=R1
w=1e-6
l=4.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 60 -200 0 0 {name=R2
w=10e-6
l=1.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -170 1 0 {name=l34 lab=VSS}
T {R1 1.34 kohm, R2 45 ohm: 30 dB
from TX; R2 || (R1 + 50) plus Mlb
on is about 55 ohm at RXS} -90 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=Rant
w=0.5e-6
l=38.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {Rant: 20 kohm, a DC path for
ANT when both series devices
are off, 0.01 dB of loss} 160 220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -130 60 0 0 {name=Ctx
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 240 60 0 0 {name=Cant
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 590 60 0 0 {name=Crxs
model=cparasitic
C=15f
spiceprefix=X
}
T {Wire loads, estimated} 600 40 0 0 0.15 0.15 {}
