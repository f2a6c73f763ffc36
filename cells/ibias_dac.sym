v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VDD dir=inout}
L 7 130 -110 150 -110 {}
T {VDD} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VSS dir=inout}
L 7 130 -90 150 -90 {}
T {VSS} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=IOUT dir=inout}
L 7 130 -70 150 -70 {}
T {IOUT} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VBN dir=inout}
L 7 130 -50 150 -50 {}
T {VBN} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VBC dir=inout}
L 7 130 -30 150 -30 {}
T {VBC} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=D5 dir=inout}
L 7 130 -10 150 -10 {}
T {D5} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=D4 dir=inout}
L 7 130 10 150 10 {}
T {D4} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=D3 dir=inout}
L 7 130 30 150 30 {}
T {D3} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=D2 dir=inout}
L 7 130 50 150 50 {}
T {D2} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=D1 dir=inout}
L 7 130 70 150 70 {}
T {D1} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=D0 dir=inout}
L 7 130 90 150 90 {}
T {D0} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=RNG dir=inout}
L 7 130 110 150 110 {}
T {RNG} 125 106 0 1 0.2 0.2 {}
