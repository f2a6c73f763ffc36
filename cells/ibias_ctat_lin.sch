v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear CTAT: R2 sits across the diode MP17, so I(R2) = VSG17/R2 exactly; the output is I(MNB) - I(MP17) formed at ISUM} 0 -160 0 0 0.3 0.3 {}
T {Widlar loop: I = n*VT*ln(8)/RW; it sets the bias of MP17 and follows supply only through output resistance} 0 -120 0 0 0.25 0.25 {}
T {unit 4/4 pfet, mirror of the Widlar loop} 120 -60 0 0 0.2 0.2 {}
T {unit 4/4 pfet, loop diode; KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {unit 4/4 nfet diode of the Widlar pair} 120 260 0 0 0.2 0.2 {}
T {8 units: K = 8 keeps the positive return ratio near 1/(1 + ln 8) = 0.33} 420 260 0 0 0.2 0.2 {}
T {225 um of res_high_po sets 0.3 uA per branch} 420 420 0 0 0.2 0.2 {}
T {7 units sink 2.1 uA into A: above VSG17/R2 with margin at -40 C, where the Widlar current is lowest and I(R2) highest} 720 260 0 0 0.2 0.2 {}
T {5 units of 4/1 pfet: wide and short, so MP17 sits in weak inversion where VSG falls almost linearly, about -1.9 mV/C} 1020 -60 0 0 0.2 0.2 {}
T {1050 um of res_high_po (about 1.07 Mohm): I(R2) about 0.87 uA at 27 C; its TC is kept by the kit model} 1320 -60 0 0 0.2 0.2 {}
T {copy of MP17, same 5 units, into the unit nfet diode MNC} 1020 260 0 0 0.2 0.2 {}
T {unit nfet mirror: sinks the MP17 copy from ISUM} 1320 260 0 0 0.2 0.2 {}
T {7 units: sources the MNB copy into ISUM, so ISUM receives I(R2)} 1620 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=SENSE}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN2[7:0]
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
C {devices/lab_pin.sym} 480 200 0 0 {name=l14 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 sig_type=std_logic lab=ws}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 380 0 0 {name=RW
L=225
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l17 sig_type=std_logic lab=ws}
C {devices/lab_pin.sym} 500 410 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNB[6:0]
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l20 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 200 0 0 {name=l21 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP17[4:0]
L=1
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R2
L=1217
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=MPC[4:0]
L=1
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
C {devices/lab_pin.sym} 1120 90 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l32 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MNC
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
C {devices/lab_pin.sym} 1120 290 0 1 {name=l35 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l36 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNO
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
C {devices/lab_pin.sym} 1420 290 0 1 {name=l39 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l40 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPO[6:0]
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l44 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l45 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -230 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -200 0 0 {name=p3 lab=ISUM}
C {devices/iopin.sym} 0 -170 0 0 {name=p4 lab=KICK}
C {devices/iopin.sym} 0 -290 0 0 {name=p5 lab=SENSE}
