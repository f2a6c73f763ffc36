* trim: IREF at all 32 trim codes, at the corner's own temperature
* SOLVER: since the PTAT follower was drawn, Newton converges neither from 0 V nor from the
* last point's solution, so every point steps gmin (about 560 Newton iterations). noopiter
* skips the plain try of up to 100 iterations before it, and itl2 = 20 ends each point's
* failing try from the last point sooner and bounds each gmin step. reltol = 1e-5 as before.
.option klu noopiter itl2=20
.option reltol=1e-5

* SUPPLY, CORE AND ITS LOAD
Vsup vsup 0 dc {vdd}
Rsup vsup VDD 1
xcore VDD 0 IREF_CORE T4 T3 T2 T1 T0 ibias_core
Viref IREF_CORE IREF 0
xbias VDD 0 IREF VBN VBC ibias_dac_bias
* the solver starts with the kicks off, where a dead core is no solution
.nodeset v(xcore.gkp)=0 v(xcore.gkl)=0 v(xcore.gkn)=0

* LOOP REPLICAS: A 4/4 PFET UNIT ON EACH LOOP'S KICK NODE
Xrep_ptat rep_ptat xcore.kp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ptat rep_ptat 0 dc 0.6
Xrep_ctat_lin rep_ctat_lin xcore.kl VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_lin rep_ctat_lin 0 dc 0.6
Xrep_ctat_nl rep_ctat_nl xcore.kn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_nl rep_ctat_nl 0 dc 0.6

* TRIM CODE DECODED ONTO T4..T0, EACH PIN THROUGH 1 KOHM
Vcode code 0 dc 0
Bt4 t4_s 0 V = {vdd} * (floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
Bt3 t3_s 0 V = {vdd} * (floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
Bt2 t2_s 0 V = {vdd} * (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
Bt1 t1_s 0 V = {vdd} * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
Bt0 t0_s 0 V = {vdd} * (floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
Rt4 t4_s T4 1k
Rt3 t3_s T3 1k
Rt2 t2_s T2 1k
Rt1 t1_s T1 1k
Rt0 t0_s T0 1k

.control
set wr_singlescale

* ALL 32 CODES, EVERY LOOP AT EVERY CODE
dc vcode 0 31 1
let iref = viref#branch
wrdata trim_codes.txt iref
wrdata trim_loops.txt vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch
let points = length(iref)
echo "points = $&points"
let loop_ptat_ua = vrep_ptat#branch[0]*1e6
echo "loop_ptat_ua = $&loop_ptat_ua"
let loop_ctat_lin_ua = vrep_ctat_lin#branch[0]*1e6
echo "loop_ctat_lin_ua = $&loop_ctat_lin_ua"
let loop_ctat_nl_ua = vrep_ctat_nl#branch[0]*1e6
echo "loop_ctat_nl_ua = $&loop_ctat_nl_ua"
* user and system seconds of this run, for the bench time record
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
