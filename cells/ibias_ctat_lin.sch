v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear CTAT: R2 sits across the diode MP17, so I(R2) = VSG17/R2 exactly. Q receives a copy of I(MNB) and gives back a copy of I(MP17), so its diode MPQ carries I(R2), which MPO copies into ISUM} 0 -240 0 0 0.3 0.3 {}
T {Widlar loop, I = n*VT*ln(8)/RW, biases MP17. Every mirror is a self-cascode with an lvt device on the drain, so no current follows the supply} 0 -200 0 0 0.25 0.25 {}
T {unit 4/4 pfet, mirror of the Widlar loop, with its lvt 4/2 cascode} 120 -60 0 0 0.2 0.2 {}
T {unit 4/4 pfet, loop diode with its cascode. KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {unit 4/4 nfet diode of the Widlar pair} 120 460 0 0 0.2 0.2 {}
T {8 units: K = 8 keeps the positive return ratio near 1/(1 + ln 8) = 0.33} 420 460 0 0 0.2 0.2 {}
T {lvt 4/2 cascodes, gate on SENSE} 420 220 0 0 0.2 0.2 {}
T {236.5 um of res_high_po sets about 0.3 uA per branch} 420 640 0 0 0.2 0.2 {}
T {4 units of 8/8 sink about 1 uA into A at -40 C, just above VSG17/R2 where the Widlar current is lowest. A small MP17 current keeps the copy of it small} 720 460 0 0 0.2 0.2 {}
T {5 units of 16/4 pfet. Wide, so MP17 sits in weak inversion where VSG falls almost linearly with temperature, and 64 um2 a unit for the copy MPC} 1020 -60 0 0 0.2 0.2 {}
T {1366 um of res_high_po, about 1.4 Mohm, sets I(R2) near 0.72 uA at 27 C. The kit model keeps its TC} 1320 -160 0 0 0.2 0.2 {}
T {copy of MP17, same 5 units, into Q. Its VSD is the VSG of MPQ, close to that of MP17} 1320 -60 0 0 0.2 0.2 {}
T {copy of MNB, same 4 units and cascodes, out of Q} 1320 460 0 0 0.2 0.2 {}
T {4 units of 8/8 pfet with lvt 8/4 cascodes: the diode carries I(MNQ) - I(MPC) = I(R2)} 1620 -60 0 0 0.2 0.2 {}
T {4 units: the weight of I(R2) in ISUM} 1920 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MCP1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=MCP2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 90 0 1 {name=l13 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 480 120 0 0 {name=l14 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 150 0 1 {name=l15 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN2[7:0]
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 sig_type=std_logic lab=ws}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 280 0 0 {name=MCN2[7:0]
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 250 0 1 {name=l25 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 480 280 0 0 {name=l26 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 310 0 1 {name=l27 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 520 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 580 0 0 {name=RW
L=236.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 550 0 0 {name=l29 sig_type=std_logic lab=ws}
C {devices/lab_pin.sym} 500 610 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 580 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNB[3:0]
L=8
W=8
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l32 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 780 400 0 0 {name=l33 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 280 0 0 {name=MCNB[3:0]
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 280 0 0 {name=l37 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 310 0 1 {name=l38 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP17[4:0]
L=4
W=16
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l41 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l42 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -100 0 0 {name=R2
L=1366
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l44 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPC[4:0]
L=4
W=16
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
C {devices/lab_pin.sym} 1380 0 0 0 {name=l48 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l49 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNQ[3:0]
L=8
W=8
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l51 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l52 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 280 0 0 {name=MCNQ[3:0]
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l55 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l56 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l57 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPQ[3:0]
L=8
W=8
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l60 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l61 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=MCPQ[3:0]
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l63 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l64 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPO[3:0]
L=8
W=8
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l68 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l69 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 120 0 0 {name=MCPO[3:0]
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l71 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l72 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l73 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=SENSE}
C {devices/iopin.sym} 0 -320 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -290 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 -260 0 0 {name=p4 lab=ISUM}
C {devices/iopin.sym} 0 -230 0 0 {name=p5 lab=KICK}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=Q}
