v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT beta multiplier: I = n*VT*ln(8)/R1 with the pair in weak inversion} 0 -120 0 0 0.3 0.3 {}
T {unit 4/4 pfet: 16 um2 for mirror matching, VSG about 1.05 V at -40 C} 120 -60 0 0 0.2 0.2 {}
T {unit 4/4 pfet, diode of the loop; KICK is this gate} 420 -60 0 0 0.2 0.2 {}
T {4/4 nfet diode at 0.3 uA: weak inversion, 16 um2 to hold dVGS mismatch near 1 mV} 120 260 0 0 0.2 0.2 {}
T {8 units of the same nfet: K = 8 gives dVGS about 75 mV at 27 C} 420 260 0 0 0.2 0.2 {}
T {73 um of res_xhigh_po (about 0.53 Mohm) sets 0.14 uA per branch at 27 C} 420 420 0 0 0.2 0.2 {}
T {3 units: a = 3 sets the PTAT share of ISUM (0.38 uA of 2.06 uA at 27 C)} 720 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 520 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 380 0 0 {name=R1
L=73
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l17 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 500 410 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPO[2:0]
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=ISUM}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -140 0 0 {name=p3 lab=ISUM}
C {devices/iopin.sym} 0 -110 0 0 {name=p4 lab=KICK}
C {devices/iopin.sym} 0 -230 0 0 {name=p5 lab=SENSE}
