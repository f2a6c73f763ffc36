v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: one kick for each loop, held on until that loop carries about two thirds of its own operating current} 0 -260 0 0 0.3 0.3 {}
T {SENSE, the gate of the loop's nfet diode, is a node that no kick drives. It gates a copy of the loop's degenerated branch and two plain diode units. The branch copy, mirrored 2:3, pulls GK up and the plain units pull it down} 0 -220 0 0 0.25 0.25 {}
T {The branch copy carries 8 times a diode unit at low current and exactly one at the operating point, so GK falls where that ratio passes 4/3. This is near 65% of the loop's own current at every corner and supply, because the copy uses the loop's own devices and resistor} 0 -190 0 0 0.25 0.25 {}
T {While a loop is dead both copies are empty. Then d, pulled up weakly, lifts GK through the follower MF, and 12 diode units pull d down long before the loop reaches its release point} 0 -160 0 0 0.25 0.25 {}
T {PTAT loop: SENSE is SP, its pfet gate line KP} 0 80 0 0 0.25 0.25 {}
T {2 units of 4/4 pfet take the branch copy} 120 130 0 0 0.2 0.2 {}
T {copy of the degenerated branch: 8 units of the loop's 8/8 nfet on the same gate} 120 330 0 0 0.2 0.2 {}
T {76.7 um of res_xhigh_po, as R1 of the PTAT loop, so the copy meets the diode at the loop's own I*R} 120 640 0 0 0.2 0.2 {}
T {3 units of 4/4 pfet: 3/2 of the copy against 2 plain units puts the crossing at a ratio of 4/3} 420 130 0 0 0.2 0.2 {}
T {2 plain units of the loop's 8/8 diode} 420 330 0 0 0.2 0.2 {}
T {1/4 nfet kick pulls the pfet gate line low while GK is high. L = 4 keeps its leakage at VGS near 0 below a nA at 105 C} 720 480 0 0 0.2 0.2 {}
T {1/1 nfet follower lifts GK to about VDD - VT while d is high, and is off once d falls} 720 130 0 0 0.2 0.2 {}
T {two 0.42/20 pfets in series: 0.17 to 0.39 uA over the supply at tt, weak against 12 diode units} 1020 130 0 0 0.2 0.2 {}
T {12 units of the loop's 8/8 diode pull d low below half the loop current, under the release point} 1020 330 0 0 0.2 0.2 {}
T {Linear-CTAT (Widlar) loop: SENSE is SL, its pfet gate line KL} 0 780 0 0 0.25 0.25 {}
T {2 units of 4/4 pfet take the branch copy} 120 830 0 0 0.2 0.2 {}
T {copy of the degenerated branch: 8 units of the loop's 4/4 nfet on the same gate} 120 1030 0 0 0.2 0.2 {}
T {236.5 um of res_high_po, as RW of the Widlar loop, so the copy meets the diode at the loop's own I*R} 120 1340 0 0 0.2 0.2 {}
T {3 units of 4/4 pfet: 3/2 of the copy against 2 plain units puts the crossing at a ratio of 4/3} 420 830 0 0 0.2 0.2 {}
T {2 plain units of the loop's 4/4 diode} 420 1030 0 0 0.2 0.2 {}
T {1/4 nfet kick pulls the pfet gate line low while GK is high. L = 4 keeps its leakage at VGS near 0 below a nA at 105 C} 720 1180 0 0 0.2 0.2 {}
T {1/1 nfet follower lifts GK to about VDD - VT while d is high, and is off once d falls} 720 830 0 0 0.2 0.2 {}
T {two 0.42/20 pfets in series: 0.17 to 0.39 uA over the supply at tt, weak against 12 diode units} 1020 830 0 0 0.2 0.2 {}
T {12 units of the loop's 4/4 diode pull d low below half the loop current, under the release point} 1020 1030 0 0 0.2 0.2 {}
T {Nonlinear-CTAT loop: SENSE is SN, its pfet gate line KN} 0 1480 0 0 0.25 0.25 {}
T {2 units of 4/4 pfet take the branch copy} 120 1530 0 0 0.2 0.2 {}
T {copy of the degenerated branch: 8 units of the loop's 16/16 nfet on the same gate} 120 1730 0 0 0.2 0.2 {}
T {588.6 um of res_high_po, as RN of the nonlinear-CTAT loop, so the copy meets the diode at the loop's own I*R} 120 2040 0 0 0.2 0.2 {}
T {3 units of 4/4 pfet: 3/2 of the copy against 2 plain units puts the crossing at a ratio of 4/3} 420 1530 0 0 0.2 0.2 {}
T {2 plain units of the loop's 16/16 diode} 420 1730 0 0 0.2 0.2 {}
T {1/4 nfet kick pulls the pfet gate line low while GK is high. L = 4 keeps its leakage at VGS near 0 below a nA at 105 C} 720 1880 0 0 0.2 0.2 {}
T {1/1 nfet follower lifts GK to about VDD - VT while d is high, and is off once d falls} 720 1530 0 0 0.2 0.2 {}
T {two 0.42/20 pfets in series: 0.17 to 0.39 uA over the supply at tt, weak against 12 diode units} 1020 1530 0 0 0.2 0.2 {}
T {12 units of the loop's 16/16 diode pull d low below half the loop current, under the release point} 1020 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MAP[1:0]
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MRP[7:0]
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l5 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 430 0 1 {name=l7 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 220 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 580 0 0 {name=RRP
L=76.7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 550 0 0 {name=l9 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 200 610 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 580 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MBP[2:0]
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 200 0 0 {name=l13 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 520 230 0 1 {name=l14 sig_type=std_logic lab=GKP}
C {devices/lab_pin.sym} 520 200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MMP[1:0]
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l16 sig_type=std_logic lab=GKP}
C {devices/lab_pin.sym} 480 400 0 0 {name=l17 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 520 430 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MKP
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l20 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l21 sig_type=std_logic lab=GKP}
C {devices/lab_pin.sym} 820 430 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MUP[1:0]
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=l24 sig_type=std_logic lab=VDD,up[1:1]}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l26 sig_type=std_logic lab=up[1:1],dp}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MDP[11:0]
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
C {devices/lab_pin.sym} 1120 370 0 1 {name=l28 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l29 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MFP
L=1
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l34 sig_type=std_logic lab=GKP}
C {devices/lab_pin.sym} 820 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MAL[1:0]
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
C {devices/lab_pin.sym} 220 870 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 900 0 0 {name=l37 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 220 930 0 1 {name=l38 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 220 900 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MRL[7:0]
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
C {devices/lab_pin.sym} 220 1070 0 1 {name=l40 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l41 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l42 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1280 0 0 {name=RRL
L=236.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l44 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1280 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MBL[2:0]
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
C {devices/lab_pin.sym} 520 870 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 900 0 0 {name=l48 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 520 930 0 1 {name=l49 sig_type=std_logic lab=GKL}
C {devices/lab_pin.sym} 520 900 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MML[1:0]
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
C {devices/lab_pin.sym} 520 1070 0 1 {name=l51 sig_type=std_logic lab=GKL}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l52 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MKL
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
C {devices/lab_pin.sym} 820 1070 0 1 {name=l55 sig_type=std_logic lab=KL}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l56 sig_type=std_logic lab=GKL}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MUL[1:0]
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
C {devices/lab_pin.sym} 1120 870 0 1 {name=l59 sig_type=std_logic lab=VDD,ul[1:1]}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l61 sig_type=std_logic lab=ul[1:1],dl}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MDL[11:0]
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
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l63 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l64 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MFL
L=1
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
C {devices/lab_pin.sym} 820 870 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l68 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 820 930 0 1 {name=l69 sig_type=std_logic lab=GKL}
C {devices/lab_pin.sym} 820 900 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MAN[1:0]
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
C {devices/lab_pin.sym} 220 1570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l72 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l73 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MRN[7:0]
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
C {devices/lab_pin.sym} 220 1770 0 1 {name=l75 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l76 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l77 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1980 0 0 {name=RRN
L=588.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1950 0 0 {name=l79 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 200 2010 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1980 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MBN[2:0]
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
C {devices/lab_pin.sym} 520 1570 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l83 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l84 sig_type=std_logic lab=GKN}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MMN[1:0]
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
C {devices/lab_pin.sym} 520 1770 0 1 {name=l86 sig_type=std_logic lab=GKN}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l87 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MKN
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
C {devices/lab_pin.sym} 820 1770 0 1 {name=l90 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l91 sig_type=std_logic lab=GKN}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=MUN[1:0]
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
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l94 sig_type=std_logic lab=VDD,un[1:1]}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l96 sig_type=std_logic lab=un[1:1],dn}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=MDN[11:0]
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
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l98 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l99 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MFN
L=1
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
C {devices/lab_pin.sym} 820 1570 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l103 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l104 sig_type=std_logic lab=GKN}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=KP}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=KL}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=KN}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=SP}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=SL}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=SN}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=GKP}
C {devices/iopin.sym} -300 -30 0 0 {name=p10 lab=GKL}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=GKN}
T {kick gates brought out, so that benches set and probe them by name on the drawn core} -300 30 0 0 0.2 0.2 {}
