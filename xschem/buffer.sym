v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TANK dir=inout}
L 4 -100 0 -80 0 {}
T {TANK} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RX dir=out}
L 4 -100 20 -80 20 {}
T {RX} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBUF dir=in}
L 4 -100 40 -80 40 {}
T {IBUF} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.15 0.15 {}
