v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT beta multiplier: I = n*VT*ln(8)/R1 with the pair in weak inversion. The output is dVGS/R3, so R1 sets only the loop current} 0 -160 0 0 0.3 0.3 {}
T {Every mirror is a self-cascode: an lvt 8/4 device with the same gate sits on the drain of each unit and holds its VDS whatever the supply} 0 -120 0 0 0.25 0.25 {}
T {unit 8/8 pfet: 64 um2, because the loop offset reaches the output divided only by ln 8} 120 -60 0 0 0.2 0.2 {}
T {unit 8/8 pfet, diode of the loop with its cascode. KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {8/8 nfet diode: weak inversion, 64 um2 to hold dVGS mismatch near 0.6 mV} 120 460 0 0 0.2 0.2 {}
T {8 units of the same nfet: K = 8 gives dVGS about 68 mV at 27 C} 420 460 0 0 0.2 0.2 {}
T {lvt 8/4 cascodes, gate on SENSE} 420 220 0 0 0.2 0.2 {}
T {76.7 um of res_xhigh_po (about 0.56 Mohm) sets 0.12 uA per branch at 27 C} 420 640 0 0 0.2 0.2 {}
T {one loop unit: its current and the follower's copy sum to dVGS/R3 in ISUM} 720 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPO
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MCPO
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
T {follower copy of dVGS: 8 more units of the pair's K side at the loop current, so s3 sits at s2} 1100 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MN3[7:0]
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
C {devices/lab_pin.sym} 1120 370 0 1 {name=l101 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l102 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l103 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {lvt 8/4 cascodes, gate on SENSE, as on MN2} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 280 0 0 {name=MCN3[7:0]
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
C {devices/lab_pin.sym} 1120 250 0 1 {name=l105 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l106 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l107 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one loop unit feeds the copy, so its VGS matches MN2's} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l110 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l111 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 120 0 0 {name=MCP3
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
C {devices/lab_pin.sym} 1120 90 0 1 {name=l113 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l114 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l115 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {follower: F drives the pfet that tops up R3 until the copy carries the loop current} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MF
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l118 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l119 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=MCF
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
C {devices/lab_pin.sym} 1420 90 0 1 {name=l121 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l122 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l123 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {copy of the follower's current into ISUM} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MFO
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l126 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l127 sig_type=std_logic lab=xfo}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=MCFO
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
C {devices/lab_pin.sym} 1720 90 0 1 {name=l129 sig_type=std_logic lab=xfo}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l130 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l131 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {4 gates of 8/16 on F, about 4 pF: the follower loop crosses 0 dB near 70 kHz with 75 degrees of margin; bare, it is unstable} 2000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MCC[3:0]
L=16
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l134 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {77.2 um of res_high_po: dVGS/R3 is the PTAT share of ISUM, and the xhigh sheet drops out of it} 1400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 580 0 0 {name=R3
L=77.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l137 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1400 610 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {clamp as on s2} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1100 700 0 0 {name=DCL3
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l140 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=SENSE}
C {devices/iopin.sym} 0 -320 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -290 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 -260 0 0 {name=p4 lab=ISUM}
C {devices/iopin.sym} 0 -230 0 0 {name=p5 lab=KICK}
