v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 185 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VGCG dir=out}
L 4 -100 0 -80 0 {}
T {VGCG} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ICG dir=out}
L 4 -100 20 -80 20 {}
T {ICG} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IGM dir=out}
L 4 -100 40 -80 40 {}
T {IGM} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IGYR dir=out}
L 4 -100 60 -80 60 {}
T {IGYR} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IBUF dir=out}
L 4 -100 80 -80 80 {}
T {IBUF} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IDET dir=out}
L 4 -100 100 -80 100 {}
T {IDET} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VDD dir=inout}
L 4 -100 120 -80 120 {}
T {VDD} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
L 4 -100 140 -80 140 {}
T {VSS} -75 134 0 0 0.15 0.15 {}
