* a few lines in the form of Magic's flat extraction of ibias_core, around the PTAT follower
.subckt ibias_core VDD VSS IREF T4 T3 T2 T1 T0
X0 xptat_x6 kp VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X1 xptat_f kp xptat_x6 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 xptat_xf xptat_f VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X3 xptat_xf xptat_f xptat_s3 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 VDD xptat_f xptat_xfo VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X5 isum xptat_f xptat_xfo VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X6 VDD xptat_f VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X7 VDD xptat_f VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X8 xptat_f sp xptat_x5 VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X9 xptat_x5 sp xptat_s3 VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X10 xptat_s3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=88
.ends
