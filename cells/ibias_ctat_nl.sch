v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nonlinear CTAT: I3 = I(MN18) - I(MN19). Both copy the loop diode MNA, so beta and Vth drop out; MN18 sees RD's extra dV = I*RD, and I3 = I19*(exp(dV/(n*VT)) - 1)} 0 -180 0 0 0.3 0.3 {}
T {dV/(n*VT) falls with temperature because res_xhigh_po and res_high_po have different TCs, so I3 bends down at both ends} 0 -140 0 0 0.25 0.25 {}
T {unit 4/4 pfet mirror} 120 -60 0 0 0.2 0.2 {}
T {unit 4/4 pfet, loop diode; KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {unit diode of the 1:8 loop pair; K = 8 keeps the positive return ratio near 0.33} 120 260 0 0 0.2 0.2 {}
T {8 units} 420 260 0 0 0.2 0.2 {}
T {390 um of res_high_po: about 0.19 uA per branch} 420 420 0 0 0.2 0.2 {}
T {unit pfet copy of the loop into the shifted diode} 720 -60 0 0 0.2 0.2 {}
T {unit like MNA, source raised by RD} 720 260 0 0 0.2 0.2 {}
T {4.1 um of res_xhigh_po (about 30 kohm): dV about 6 mV, outside the loop so it cannot add a second operating point} 720 420 0 0 0.2 0.2 {}
T {3 units each: MN19 copies MNA, MN18 copies MNC, so I3 is three times the unit difference} 1020 260 0 0 0.2 0.2 {}
T {unit pfet mirror MP19 to MP19C moves I19 to node y} 1020 -60 0 0 0.2 0.2 {}
T {unit pfet diode carries I3 = I18 - I19} 1320 -60 0 0 0.2 0.2 {}
T {8 units: c*I3 is 0.78 uA of ISUM at 27 C} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNB[7:0]
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l13 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 480 200 0 0 {name=l14 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 380 0 0 {name=RN
L=390
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l17 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 500 410 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNC
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l24 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 780 200 0 0 {name=l25 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 820 230 0 1 {name=l26 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 820 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 380 0 0 {name=RD
L=4.1
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 350 0 0 {name=l28 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 800 410 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 380 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN19[2:0]
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l31 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l32 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN18[2:0]
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l35 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l36 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP19
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l40 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l41 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MP19C
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l44 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l45 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPY
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l48 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l49 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPO[7:0]
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l52 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l53 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=ISUM}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=KICK}
