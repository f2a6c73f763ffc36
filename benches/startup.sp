* startup: every loop 100 us after VDD reaches 1.62 V, for 10 us and 1 ms ramps, and each kick's release point
.param tramp=10u
.param load_ptat=0 load_ctat_lin=0 load_ctat_nl=0

* SUPPLY, CORE AND ITS LOAD; THE TRIM PINS RISE WITH THE SUPPLY
Vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup vsup VDD 1
xcore VDD 0 IREF T4 T3 T2 T1 T0 ibias_core
xbias VDD 0 IREF VBN VBC ibias_dac_bias
* the solver starts with the kicks off, where a dead core is no solution
.nodeset v(xcore.gkp)=0 v(xcore.gkl)=0 v(xcore.gkn)=0
Vt4 t4_s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rt4 t4_s T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* LOOP REPLICAS: A 4/4 PFET UNIT ON EACH LOOP'S KICK NODE
Xrep_ptat rep_ptat xcore.kp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ptat rep_ptat 0 dc 0.6
Xrep_ctat_lin rep_ctat_lin xcore.kl VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_lin rep_ctat_lin 0 dc 0.6
Xrep_ctat_nl rep_ctat_nl xcore.kn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_nl rep_ctat_nl 0 dc 0.6

* RELEASE LOADS
* Current fed into a loop's pfet gate line starves the loop. Ramped slowly to half the
* loop's current, it drags the loop down through its release point, where the kick comes
* back on and holds it. The loads stay at zero in both ramps.
Iload_ptat VDD xcore.kp dc 0 pwl(0 0 60u 0 260u {load_ptat})
Iload_ctat_lin VDD xcore.kl dc 0 pwl(0 0 60u 0 260u {load_ctat_lin})
Iload_ctat_nl VDD xcore.kn dc 0 pwl(0 0 60u 0 260u {load_ctat_nl})

.control
set wr_singlescale
set wr_vecnames

* intended operating point, found apart from the ramps
op
let intended_ptat = vrep_ptat#branch
let intended_ctat_lin = vrep_ctat_lin#branch
let intended_ctat_nl = vrep_ctat_nl#branch
set intended_ptat = "$&intended_ptat"
set intended_ctat_lin = "$&intended_ctat_lin"
set intended_ctat_nl = "$&intended_ctat_nl"
let intended_ptat_ua = intended_ptat*1e6
echo "intended_ptat_ua = $&intended_ptat_ua"
let intended_ctat_lin_ua = intended_ctat_lin*1e6
echo "intended_ctat_lin_ua = $&intended_ctat_lin_ua"
let intended_ctat_nl_ua = intended_ctat_nl*1e6
echo "intended_ctat_nl_ua = $&intended_ctat_nl_ua"
let load = 0.5*intended_ptat
set load_ptat = "$&load"
let load = 0.5*intended_ctat_lin
set load_ctat_lin = "$&load"
let load = 0.5*intended_ctat_nl
set load_ctat_nl = "$&load"

* 10 US RAMP
tran 0.1u 160u 0 0.5u
meas tran t_supply when v(vsup)=1.6199 rise=1
let t_probe = t_supply + 100u
meas tran ptat_10u find vrep_ptat#branch at=$&t_probe
meas tran ctat_lin_10u find vrep_ctat_lin#branch at=$&t_probe
meas tran ctat_nl_10u find vrep_ctat_nl#branch at=$&t_probe
let start_pct = 100*ptat_10u/$intended_ptat
echo "start_pct = $&start_pct"
let start_pct = 100*ctat_lin_10u/$intended_ctat_lin
echo "start_pct = $&start_pct"
let start_pct = 100*ctat_nl_10u/$intended_ctat_nl
echo "start_pct = $&start_pct"
wrdata startup_10u.txt v(vsup) vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch v(xcore.gkp) v(xcore.gkl) v(xcore.gkn)

* 1 MS RAMP
alterparam tramp=1m
reset
tran 1u 1.15m 0 2u
meas tran t_supply when v(vsup)=1.6199 rise=1
let t_probe = t_supply + 100u
meas tran ptat_1m find vrep_ptat#branch at=$&t_probe
meas tran ctat_lin_1m find vrep_ctat_lin#branch at=$&t_probe
meas tran ctat_nl_1m find vrep_ctat_nl#branch at=$&t_probe
let start_pct = 100*ptat_1m/$intended_ptat
echo "start_pct = $&start_pct"
let start_pct = 100*ctat_lin_1m/$intended_ctat_lin
echo "start_pct = $&start_pct"
let start_pct = 100*ctat_nl_1m/$intended_ctat_nl
echo "start_pct = $&start_pct"
wrdata startup_1m.txt v(vsup) vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch v(xcore.gkp) v(xcore.gkl) v(xcore.gkn)

* RELEASE POINT: 10 US RAMP, THEN THE LOADS
alterparam tramp=10u
alterparam load_ptat = $load_ptat
alterparam load_ctat_lin = $load_ctat_lin
alterparam load_ctat_nl = $load_ctat_nl
reset
tran 0.5u 260u 0 1u
wrdata startup_release.txt v(vsup) vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch v(xcore.gkp) v(xcore.gkl) v(xcore.gkn)
* user and system seconds of this run, for the bench time record
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
