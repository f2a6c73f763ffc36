v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nonlinear CTAT: I3 = I(MN18) - I(MN19). Both copy the loop diode MNA, so beta and Vth drop out. MN18 sees the extra drop dV = (I1 + IQ)*RD, so I3 = I19*(5/4*exp(dV/(n*VT)) - 1)} 0 -240 0 0 0.3 0.3 {}
T {IQ is one unit of the linear CTAT's Q diode, a VSG over res_high_po. RD, RN and R2 share one sheet, so dV/(n*VT) falls with temperature as VSG/T does, whatever the sheet, and I3 falls convex} 0 -200 0 0 0.25 0.25 {}
T {Every mirror is a self-cascode: a low-Vt device of the same gate sits on the drain of the matched device and holds its VDS near 0.1 to 0.6 V whatever the supply. The exponent of the cell multiplies any loop drift by about 2.8} 0 -170 0 0 0.25 0.25 {}
T {2 units of 16/16 pfet, loop mirror into RD and MNA. I3 moves 2.8 times as much as the loop current, so the loop devices carry the area} 120 -60 0 0 0.2 0.2 {}
T {lvt 16/4 cascode of MP1, gate on KICK} 120 80 0 0 0.2 0.2 {}
T {2 units of 16/16 pfet, loop diode with lvt cascodes. KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {60 um of res_high_po between na and SENSE: dV = (I1 + IQ)*RD, about 18 mV at 27 C. Same sheet as RN and R2, so a sheet shift apart from res_xhigh_po leaves dV alone} 120 640 0 0 0.2 0.2 {}
T {0.45 x 0.45 clamp, reverse biased in use. It keeps na from running far below VSS in the first Newton steps, where a poly body model can run away} -260 660 0 0 0.2 0.2 {}
T {16/16 nfet loop diode, reference of both pair halves. 256 um2 holds the loop offset near 0.3 mV} 120 460 0 0 0.2 0.2 {}
T {8 units of MNA: K = 8 keeps the positive return ratio near 0.33} 420 460 0 0 0.2 0.2 {}
T {lvt 8/4 cascodes, gate on SENSE: KICK follows the supply, xb does not} 420 220 0 0 0.2 0.2 {}
T {588.6 um of res_high_po sets I1 = 0.115 uA per branch at 27 C} 420 640 0 0 0.2 0.2 {}
T {4 units of 16/16 on the loop diode: I19 = 4*I1. 256 um2 a unit, because an offset against MN18 moves I3 1.6 times} 1020 460 0 0 0.2 0.2 {}
T {lvt 8/4 cascodes, gate on SENSE} 1020 220 0 0 0.2 0.2 {}
T {5 units of 16/16 on na, dV above MN19. 5:4 with dV about 0.8*n*VT makes I18 about 2.8 times I19} 1320 460 0 0 0.2 0.2 {}
T {lvt 8/4 cascodes, gate on na, so both halves see the same VDS} 1320 220 0 0 0.2 0.2 {}
T {4 units of 8/8 pfet each: MP19 to MP19C moves I19 to node y. Both drains sit one VSG below VDD} 1020 -60 0 0 0.2 0.2 {}
T {4 units of 8/8 pfet diode carry I3 = I18 - I19, each with an lvt 8/4 cascode} 1320 -60 0 0 0.2 0.2 {}
T {1 unit against the 4 of MPY: the weight c = 1/4 of I3 in ISUM. The cascode matches its VDS to MPY} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1[1:0]
L=16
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MCP1[1:0]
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2[1:0]
L=16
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=MCP2[1:0]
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 90 0 1 {name=l13 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 480 120 0 0 {name=l14 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 150 0 1 {name=l15 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=RD
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l17 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 200 630 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 180 600 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 50 600 0 0 {name=DCL
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 50 570 0 0 {name=l20 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 50 630 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNA
L=16
W=16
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l22 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 180 400 0 0 {name=l23 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 430 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNB[7:0]
L=16
W=16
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l27 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 430 0 1 {name=l28 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 520 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 280 0 0 {name=MCNB[7:0]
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
C {devices/lab_pin.sym} 520 250 0 1 {name=l30 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 480 280 0 0 {name=l31 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 310 0 1 {name=l32 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 280 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 600 0 0 {name=RN
L=588.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l34 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 500 630 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MN19[3:0]
L=16
W=16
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
C {devices/lab_pin.sym} 1120 370 0 1 {name=l37 sig_type=std_logic lab=x19}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l38 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 280 0 0 {name=MCN19[3:0]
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
C {devices/lab_pin.sym} 1120 250 0 1 {name=l41 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l42 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l43 sig_type=std_logic lab=x19}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN18[4:0]
L=16
W=16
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l45 sig_type=std_logic lab=x18}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l46 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 280 0 0 {name=MCN18[4:0]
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
C {devices/lab_pin.sym} 1420 250 0 1 {name=l49 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l50 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l51 sig_type=std_logic lab=x18}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP19[3:0]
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MP19C[3:0]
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
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l58 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l59 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPY[3:0]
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l63 sig_type=std_logic lab=xy}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=MCPY[3:0]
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
C {devices/lab_pin.sym} 1420 90 0 1 {name=l65 sig_type=std_logic lab=xy}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l66 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l67 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPO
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l70 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l71 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=MCPO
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
C {devices/lab_pin.sym} 1720 90 0 1 {name=l73 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l74 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l75 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=SENSE}
C {devices/iopin.sym} 0 -320 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -290 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 -260 0 0 {name=p4 lab=ISUM}
C {devices/iopin.sym} 0 -230 0 0 {name=p5 lab=KICK}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MCL
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1420 770 0 1 {name=l901 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l902 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l903 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l904 sig_type=std_logic lab=VDD}
T {smallest pfet, held off: its source junction clamps SENSE below VDD + 0.6 V.
A fresh operating point once found SENSE at 975 V on the body of RD
when RD was res_xhigh_po, a point that no power-up reaches} 1300 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPI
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l911 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l912 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l913 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l914 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 120 0 0 {name=MCPI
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
C {devices/lab_pin.sym} 2020 90 0 1 {name=l915 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l916 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l917 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l918 sig_type=std_logic lab=VDD}
T {one 8/8 unit on the linear CTAT's Q diode (4 units) feeds IQ, about 0.18 uA at 27 C, into na} 1920 -60 0 0 0.2 0.2 {}
T {lvt 8/4 cascode, gate on Q, as on the linear CTAT's own copies} 1920 200 0 0 0.2 0.2 {}
