v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIODE} 140 40 0 0 0.4 0.4 {}
T {two DAC units in parallel carry IREF, so VBN sits at the array's own VGS} 100 80 0 0 0.2 0.2 {}
T {unit source device, 5/13 as in the array, Vov near 0.21 V at tt} 100 240 0 0 0.2 0.2 {}
T {same cascode as the array, so the diode drain node matches the units} 100 100 0 0 0.2 0.2 {}
T {gate on the unfiltered VBG so that the diode holds IREF low during power-up} 100 120 0 0 0.2 0.2 {}
T {CASCODE BIAS} 440 40 0 0 0.4 0.4 {}
T {half a unit (2.5/13) from the diode gate, about 1 uA} 400 360 0 0 0.2 0.2 {}
T {long L keeps VSG low enough for a 1.62 V supply} 400 80 0 0 0.2 0.2 {}
T {copy of MP1, 1 uA into the cascode bias} 650 80 0 0 0.2 0.2 {}
T {cascode at the array's current density, so its VGS and body effect match} 640 240 0 0 0.2 0.2 {}
T {triode, sets the unit drain near 0.29 V at tt, so both unit devices keep 48 mV over vdsat at a 0.5 V sink at every corner} 640 520 0 0 0.2 0.2 {}
T {VBN FILTER} 940 40 0 0 0.4 0.4 {}
T {0.25 Mohm at tt, 0.34 Mohm at ss_cold once the card TC is restored. Units that are off sit in triode and add 40 pF, so the time constant is longest with every bit off, 77 us at tt and 110 us at ss_cold} 900 80 0 0 0.2 0.2 {}
T {40 plates of 30 x 30 um, about 73 pF, beside 195 pF of array gates. It lowers R1 and its noise at a fixed time constant} 900 290 0 0 0.2 0.2 {}
T {VBC FILTER} 1440 40 0 0 0.4 0.4 {}
T {VBC moves every unit drain and the VBN filter cannot undo it at 100 kHz, so the generator noise is filtered here} 1400 80 0 0 0.2 0.2 {}
T {1 Mohm at tt, pole near 4.5 kHz with the 0.2 Mohm of the generator} 1400 110 0 0 0.2 0.2 {}
T {16 plates, about 29 pF, because the 5 um units couple VBC noise into VBN through their drain nodes. Also the charge for cascode gates at a range switch} 1400 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MD[1:0]
L=13
W=5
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
C {devices/lab_pin.sym} 220 270 0 1 {name=p1 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 180 300 0 0 {name=p2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 330 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MDC[1:0]
L=1
W=4
nf=2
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
C {devices/lab_pin.sym} 220 130 0 1 {name=p5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 160 0 0 {name=p6 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 220 190 0 1 {name=p7 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 220 160 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MN
L=13
W=2.5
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
C {devices/lab_pin.sym} 470 270 0 1 {name=p9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 430 300 0 0 {name=p10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 470 330 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 300 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 160 0 0 {name=MP1
L=4
W=2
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
C {devices/lab_pin.sym} 470 130 0 1 {name=p13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 160 0 0 {name=p14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 470 190 0 1 {name=p15 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 470 160 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MP2
L=4
W=2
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
C {devices/lab_pin.sym} 720 130 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 160 0 0 {name=p18 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 720 190 0 1 {name=p19 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 720 160 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MT
L=1
W=2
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
C {devices/lab_pin.sym} 720 270 0 1 {name=p21 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 680 300 0 0 {name=p22 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 720 330 0 1 {name=p23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 300 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MB
L=7.5
W=0.42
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
C {devices/lab_pin.sym} 720 420 0 1 {name=p25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 450 0 0 {name=p26 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 720 480 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 450 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 200 0 0 {name=R1
L=34.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=p29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 960 230 0 0 {name=p30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 940 200 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 200 0 0 {name=C1[39:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=p32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1160 230 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 200 0 0 {name=R2
L=135.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=p41 sig_type=std_logic lab=VBG}
C {devices/lab_pin.sym} 1460 230 0 0 {name=p42 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1440 200 0 0 {name=p43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 200 0 0 {name=C3[15:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=p44 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1660 230 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 60 420 0 0 {name=p36 lab=VDD}
C {devices/iopin.sym} 60 450 0 0 {name=p37 lab=VSS}
C {devices/iopin.sym} 60 480 0 0 {name=p38 lab=IREF}
C {devices/iopin.sym} 60 510 0 0 {name=p39 lab=VBN}
C {devices/iopin.sym} 60 540 0 0 {name=p40 lab=VBC}
C {sky130_fd_pr/diode.sym} 1100 500 0 0 {name=DCN
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 470 0 0 {name=p90 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1100 530 0 0 {name=p91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1250 500 0 0 {name=DCC
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1250 470 0 0 {name=p92 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1250 530 0 0 {name=p93 sig_type=std_logic lab=VSS}
T {smallest pw2nd diodes: VBN and VBC are held at DC only through
res_xhigh_po bodies, whose conductance falls at large voltage, so
without a clamp Newton steps ran them out to 1e164 V (lin, tt)} 1080 560 0 0 0.2 0.2 {}
