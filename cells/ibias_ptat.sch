v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT beta multiplier: I = n*VT*ln(8)/R1 with the pair in weak inversion} 0 -160 0 0 0.3 0.3 {}
T {Every mirror is a self-cascode: an lvt 8/4 device with the same gate sits on the drain of each unit and holds its VDS whatever the supply} 0 -120 0 0 0.25 0.25 {}
T {unit 8/8 pfet: 64 um2, because the loop offset reaches the output divided only by ln 8} 120 -60 0 0 0.2 0.2 {}
T {unit 8/8 pfet, diode of the loop with its cascode. KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {8/8 nfet diode: weak inversion, 64 um2 to hold dVGS mismatch near 0.6 mV} 120 460 0 0 0.2 0.2 {}
T {8 units of the same nfet: K = 8 gives dVGS about 75 mV at 27 C} 420 460 0 0 0.2 0.2 {}
T {lvt 8/4 cascodes, gate on SENSE} 420 220 0 0 0.2 0.2 {}
T {76.7 um of res_xhigh_po (about 0.56 Mohm) sets 0.12 uA per branch at 27 C} 420 640 0 0 0.2 0.2 {}
T {3 units with their cascodes: a = 3 sets the PTAT share of ISUM} 720 -60 0 0 0.2 0.2 {}
T {0.45 x 0.45 clamp, reverse biased in use. At ss, 1.62 V and 80 C gmin stepping ran s2 far below VSS, where the xhigh body model overflows, and the bench stopped on the error} 200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MCP1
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=MCP2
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
C {devices/lab_pin.sym} 520 90 0 1 {name=l13 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 480 120 0 0 {name=l14 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 150 0 1 {name=l15 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 520 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN2[7:0]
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 280 0 0 {name=MCN2[7:0]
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
C {devices/lab_pin.sym} 520 250 0 1 {name=l25 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 480 280 0 0 {name=l26 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 520 310 0 1 {name=l27 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 520 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 580 0 0 {name=R1
L=76.7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 550 0 0 {name=l29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 500 610 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 580 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPO[2:0]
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 820 30 0 1 {name=l34 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 820 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MCPO[2:0]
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
C {devices/lab_pin.sym} 820 90 0 1 {name=l36 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 780 120 0 0 {name=l37 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 820 150 0 1 {name=l38 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 820 120 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/diode.sym} 300 700 0 0 {name=DCL
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 670 0 0 {name=l40 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 300 730 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=SENSE}
C {devices/iopin.sym} 0 -320 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -290 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 -260 0 0 {name=p4 lab=ISUM}
C {devices/iopin.sym} 0 -230 0 0 {name=p5 lab=KICK}
