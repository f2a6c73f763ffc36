v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 80 130 80 130 -40 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VDD dir=inout}
L 7 130 -30 150 -30 {}
T {VDD} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VSS dir=inout}
L 7 130 -10 150 -10 {}
T {VSS} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ISUM dir=inout}
L 7 130 10 150 10 {}
T {ISUM} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=KICK dir=inout}
L 7 130 30 150 30 {}
T {KICK} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=SENSE dir=inout}
L 7 130 50 150 50 {}
T {SENSE} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=Q dir=inout}
L 7 130 70 150 70 {}
T {Q} 125 66 0 1 0.2 0.2 {}
