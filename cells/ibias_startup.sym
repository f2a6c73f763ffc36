v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 170 130 170 130 -50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VDD dir=inout}
L 7 130 -40 150 -40 {}
T {VDD} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VSS dir=inout}
L 7 130 -20 150 -20 {}
T {VSS} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=KP dir=inout}
L 7 130 0 150 0 {}
T {KP} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=KL dir=inout}
L 7 130 20 150 20 {}
T {KL} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=KN dir=inout}
L 7 130 40 150 40 {}
T {KN} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=SP dir=inout}
L 7 130 60 150 60 {}
T {SP} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=SL dir=inout}
L 7 130 80 150 80 {}
T {SL} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=SN dir=inout}
L 7 130 100 150 100 {}
T {SN} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=GKP dir=inout}
L 7 130 120 150 120 {}
T {GKP} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=GKL dir=inout}
L 7 130 140 150 140 {}
T {GKL} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=GKN dir=inout}
L 7 130 160 150 160 {}
T {GKN} 125 156 0 1 0.2 0.2 {}
