v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series-shunt T/R switch with loopback attenuator. Every node sits at 0 V DC, gates swing 0 to VDD.} 100 -1000 0 0 0.3 0.3 {}
T {Mtx: 130 um, about 4.8 ohm on at tt,
so TX to ANT stays near 0.7 dB
with the pad and the divider's
1.4 kohm load on TX} 330 -550 0 0 0.2 0.2 {}
T {Mrx: 100 um, about 6 ohm on,
its loss comes ahead of the
LNA noise} 630 -550 0 0 0.2 0.2 {}
T {Mtxsh: 40 um like Mrxsh,
kept small because it
loads TX when off} 330 -250 0 0 0.2 0.2 {}
T {Mrxsh: 40 um, about 16 ohm on,
enough for 40 dB isolation
and light on RXS when off} 630 -250 0 0 0.2 0.2 {}
T {Mlb: 100 um, the same device
and gate drive as Mrx so the
loopback loss tracks} 930 -250 0 0 0.2 0.2 {}
T {Gate resistors: 10 kohm, far above
the gate reactance at 2.4 GHz,
so the gate follows the channel} 200 -790 0 0 0.2 0.2 {}
T {R1 1.34 kohm, R2 45 ohm: 30 dB
from TX, and R2 || (R1 + 50) plus
Mlb on is near 50 ohm at RXS} 950 -790 0 0 0.2 0.2 {}
T {Rant: 20 kohm, a DC path for
ANT when both series devices
are off, 0.01 dB of loss} 1250 -590 0 0 0.2 0.2 {}
T {Wire loads, estimated} 1300 -380 0 0 0.2 0.2 {}
T {Bodies sit at VSS. With the 10 kohm gate resistors P1dB is about 12 dBm at tt, so no body float is used.} 100 -960 0 0 0.2 0.2 {}
C {iopin.sym} 100 -900 0 0 {name=p1 lab=TX}
C {iopin.sym} 100 -870 0 0 {name=p2 lab=ANT}
C {iopin.sym} 100 -840 0 0 {name=p3 lab=RXS}
C {ipin.sym} 100 -810 0 0 {name=p4 lab=GTX}
C {ipin.sym} 100 -780 0 0 {name=p5 lab=GTXSH}
C {ipin.sym} 100 -750 0 0 {name=p6 lab=GRX}
C {ipin.sym} 100 -720 0 0 {name=p7 lab=GRXSH}
C {ipin.sym} 100 -690 0 0 {name=p8 lab=GLB}
C {iopin.sym} 100 -660 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Mtx
l=0.13u
w=130u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 1 {name=l1 lab=TX}
C {lab_pin.sym} 380 -600 0 0 {name=l2 lab=gate_tx}
C {lab_pin.sym} 420 -570 0 1 {name=l3 lab=ANT}
C {lab_pin.sym} 420 -600 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=Mrx
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -630 0 1 {name=l5 lab=ANT}
C {lab_pin.sym} 680 -600 0 0 {name=l6 lab=gate_rx}
C {lab_pin.sym} 720 -570 0 1 {name=l7 lab=RXS}
C {lab_pin.sym} 720 -600 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mtxsh
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=TX}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=gate_txsh}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=Mrxsh
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=RXS}
C {lab_pin.sym} 680 -300 0 0 {name=l14 lab=gate_rxsh}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=Mlb
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=A}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=gate_lb}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=RXS}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 250 -650 0 0 {name=Rgtx
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -680 0 0 {name=l21 lab=GTX}
C {lab_pin.sym} 250 -620 0 0 {name=l22 lab=gate_tx}
C {sg13g2_pr/rppd.sym} 550 -650 0 0 {name=Rgrx
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 -680 0 0 {name=l23 lab=GRX}
C {lab_pin.sym} 550 -620 0 0 {name=l24 lab=gate_rx}
C {sg13g2_pr/rppd.sym} 250 -350 0 0 {name=Rgtxsh
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 -380 0 0 {name=l25 lab=GTXSH}
C {lab_pin.sym} 250 -320 0 0 {name=l26 lab=gate_txsh}
C {sg13g2_pr/rppd.sym} 550 -350 0 0 {name=Rgrxsh
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 -380 0 0 {name=l27 lab=GRXSH}
C {lab_pin.sym} 550 -320 0 0 {name=l28 lab=gate_rxsh}
C {sg13g2_pr/rppd.sym} 850 -350 0 0 {name=Rglb
w=0.5e-6
l=19.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 -380 0 0 {name=l29 lab=GLB}
C {lab_pin.sym} 850 -320 0 0 {name=l30 lab=gate_lb}
C {sg13g2_pr/rppd.sym} 1000 -650 0 0 {name=R1
w=1e-6
l=4.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -680 0 0 {name=l31 lab=TX}
C {lab_pin.sym} 1000 -620 0 0 {name=l32 lab=A}
C {sg13g2_pr/rppd.sym} 1150 -650 0 0 {name=R2
w=10e-6
l=1.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 -680 0 0 {name=l33 lab=A}
C {lab_pin.sym} 1150 -620 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 -650 0 0 {name=Rant
w=0.5e-6
l=38.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -680 0 0 {name=l35 lab=ANT}
C {lab_pin.sym} 1300 -620 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -300 0 0 {name=Ctx
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 1300 -330 0 0 {name=l37 lab=TX}
C {lab_pin.sym} 1300 -270 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=Cant
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 1400 -330 0 0 {name=l39 lab=ANT}
C {lab_pin.sym} 1400 -270 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=Crxs
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 1500 -330 0 0 {name=l41 lab=RXS}
C {lab_pin.sym} 1500 -270 0 0 {name=l42 lab=VSS}
