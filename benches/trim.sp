* trim: IREF at all 32 trim codes, at the corner's own temperature
.option klu

* SUPPLY, CORE AND ITS LOAD
Vsup vsup 0 dc {vdd}
Rsup vsup VDD 1
xcore VDD 0 IREF_CORE T4 T3 T2 T1 T0 ibias_core
Viref IREF_CORE IREF 0
xbias VDD 0 IREF VBN VBC ibias_dac_bias
* the solver starts with the kicks off, where a dead core is no solution; the loop nets start
* from the guess_ parameters, which hold 0 until the first operating point is solved
.param guess_kp=0 guess_kl=0 guess_kn=0 guess_sp=0 guess_sl=0 guess_sn=0 guess_isum=0 guess_gkp=0 guess_gkl=0 guess_gkn=0
.nodeset v(xcore.kp)={guess_kp} v(xcore.kl)={guess_kl} v(xcore.kn)={guess_kn}
.nodeset v(xcore.sp)={guess_sp} v(xcore.sl)={guess_sl} v(xcore.sn)={guess_sn}
.nodeset v(xcore.isum)={guess_isum}
.nodeset v(xcore.gkp)={guess_gkp} v(xcore.gkl)={guess_gkl} v(xcore.gkn)={guess_gkn}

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

* INITIAL GUESS
* The loop nets of code 0 start every later code (see lin.sp)
op
let guess = v(xcore.kp)
alterparam guess_kp = $&guess
let guess = v(xcore.kl)
alterparam guess_kl = $&guess
let guess = v(xcore.kn)
alterparam guess_kn = $&guess
let guess = v(xcore.sp)
alterparam guess_sp = $&guess
let guess = v(xcore.sl)
alterparam guess_sl = $&guess
let guess = v(xcore.sn)
alterparam guess_sn = $&guess
let guess = v(xcore.isum)
alterparam guess_isum = $&guess
let guess = v(xcore.gkp)
alterparam guess_gkp = $&guess
let guess = v(xcore.gkl)
alterparam guess_gkl = $&guess
let guess = v(xcore.gkn)
alterparam guess_gkn = $&guess
reset
option reltol = 1e-5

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
.endc
.end
