* ibias_ptat, extracted by Magic
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
X1 s2 SENSE KICK VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X4 s2 SENSE KICK VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X2 s2 net_0_775_28_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.5
X13 VSS net_0_775_28_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.5
Cw0 ISUM KICK 1.55154e-15
Cw1 ISUM SENSE 6.63235e-15
.ends
