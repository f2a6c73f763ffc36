v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: S is pulled high until all three loops carry current; while S is high each kick pulls its loop's pfet gate low} 0 -160 0 0 0.3 0.3 {}
T {Each sense pfet copies its loop (gate on the loop's KICK node), so a dead loop leaves its series nfet off and S high} 0 -120 0 0 0.25 0.25 {}
T {two 0.42/20 pfets in series: a pull-up of tens of nA, so the series nfets win easily once the loops run} 120 -60 0 0 0.2 0.2 {}
T {4/0.5 nfets in series, one per loop: all three must conduct to release the kicks} 420 140 0 0 0.2 0.2 {}
T {1/4 pfet: about a quarter of the loop's 4/4 unit} 720 -60 0 0 0.2 0.2 {}
T {0.5/8 nfet diode: its gate sits near 0.7 V on a quarter-unit current, well above the series nfets' threshold} 720 260 0 0 0.2 0.2 {}
T {1/4 nfet kicks: strong enough to start a loop, and L = 4 keeps their leakage at VGS near 0 below a nA at 105 C} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPU2
L=20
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MPU1
L=20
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l5 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MS1
L=0.5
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 480 200 0 0 {name=l10 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 520 230 0 1 {name=l11 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MS2
L=0.5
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
C {devices/lab_pin.sym} 520 290 0 1 {name=l13 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 480 320 0 0 {name=l14 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 520 350 0 1 {name=l15 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 520 320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MS3
L=0.5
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
C {devices/lab_pin.sym} 520 410 0 1 {name=l17 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 480 440 0 0 {name=l18 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 520 470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 440 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSP
L=4
W=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=MSL
L=4
W=1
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
C {devices/lab_pin.sym} 970 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 0 0 0 {name=l26 sig_type=std_logic lab=KL}
C {devices/lab_pin.sym} 970 30 0 1 {name=l27 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 970 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSN
L=4
W=1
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l31 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MDP
L=8
W=0.5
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=MDL
L=8
W=0.5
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
C {devices/lab_pin.sym} 970 170 0 1 {name=l37 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 930 200 0 0 {name=l38 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 970 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MDN
L=8
W=0.5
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=l41 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l42 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MKP
L=4
W=1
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l45 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l46 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MKL
L=4
W=1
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
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l49 sig_type=std_logic lab=KL}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l50 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MKN
L=4
W=1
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l53 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l54 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=KP}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=KL}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=KN}
C {devices/iopin.sym} 0 -390 0 0 {name=p6 lab=SP}
C {devices/iopin.sym} 0 -420 0 0 {name=p7 lab=SL}
C {devices/iopin.sym} 0 -450 0 0 {name=p8 lab=SN}
