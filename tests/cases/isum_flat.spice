* a few lines in the form of Magic's flat extraction of ibias_core
.subckt ibias_core VDD VSS IREF T4 T3 T2 T1 T0
X0 ptat_xo kp VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X1 isum kp ptat_xo VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 xctat_lin_xo ql isum VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X3 isum xctat_nl_y xctat_nl_xo VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 net_1 isum xtrim_ngate VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X5 xtrim_ngate isum VSS sky130_fd_pr__res_high_po_0p35 l=50
X6 xptat_xfo xptat_f VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X7 xptat_xfo xptat_f isum VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X8 VDD xptat_f VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
.ends
