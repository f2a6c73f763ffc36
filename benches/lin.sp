* lin: every bit off, each bit alone and every bit on, per range, untrimmed reference
* SOLVER: since the PTAT follower was drawn, Newton converges neither from 0 V nor from the
* last point's solution, so every point steps gmin (about 560 Newton iterations). noopiter
* skips the plain try of up to 100 iterations before it, and itl2 = 20 ends each point's
* failing try from the last point sooner and bounds each gmin step. reltol = 1e-5 as before.
.option klu noopiter itl2=20
.option reltol=1e-5
.include spice/ibias_top.spice

* SUPPLY AND DUT
Vsup vsup 0 dc {vdd}
Rsup vsup VDD 1
xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top
* the solver starts with the kicks off, where a dead core is no solution
.nodeset v(xdut.xcore.gkp)=0 v(xdut.xcore.gkl)=0 v(xdut.xcore.gkn)=0

* LOOP REPLICAS: A 4/4 PFET UNIT ON EACH LOOP'S KICK NODE
Xrep_ptat rep_ptat xdut.xcore.kp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ptat rep_ptat 0 dc 0.6
Xrep_ctat_lin rep_ctat_lin xdut.xcore.kl VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_lin rep_ctat_lin 0 dc 0.6
Xrep_ctat_nl rep_ctat_nl xdut.xcore.kn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrep_ctat_nl rep_ctat_nl 0 dc 0.6

* CODE PATTERN ONTO D5..D0, EACH PIN THROUGH 1 KOHM
* step 0 holds every bit off, step k holds bit k-1 alone and step 7 holds every bit on
Vstep step 0 dc 0
Bd5 d5_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 6)) + u(v(step) - 6.5))
Bd4 d4_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 5)) + u(v(step) - 6.5))
Bd3 d3_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 4)) + u(v(step) - 6.5))
Bd2 d2_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 3)) + u(v(step) - 6.5))
Bd1 d1_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 2)) + u(v(step) - 6.5))
Bd0 d0_s 0 V = {vdd} * (u(0.5 - abs(v(step) - 1)) + u(v(step) - 6.5))
Rd5 d5_s D5 1k
Rd4 d4_s D4 1k
Rd3 d3_s D3 1k
Rd2 d2_s D2 1k
Rd1 d1_s D1 1k
Rd0 d0_s D0 1k
Vrng rng_s 0 dc {vdd}
Rrng rng_s RNG 1k

* TRIM AT MID-CODE 10000
Vt4 t4_s 0 dc {vdd}
Vt3 t3_s 0 dc 0
Vt2 t2_s 0 dc 0
Vt1 t1_s 0 dc 0
Vt0 t0_s 0 dc 0
Rt4 t4_s T4 1k
Rt3 t3_s T3 1k
Rt2 t2_s T2 1k
Rt1 t1_s T1 1k
Rt0 t0_s T0 1k

* SINK
Vsink sink_s 0 dc 0.9
Rsink sink_s IOUT 10

.control
set wr_singlescale

* HIGH AND LOW RANGE, EVERY LOOP AT EVERY POINT
dc vstep 0 7 1
let iout = -vsink#branch
wrdata lin_high.txt iout
wrdata lin_loops_high.txt vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch
let loop_ptat_ua = vrep_ptat#branch[0]*1e6
echo "loop_ptat_ua = $&loop_ptat_ua"
let loop_ctat_lin_ua = vrep_ctat_lin#branch[0]*1e6
echo "loop_ctat_lin_ua = $&loop_ctat_lin_ua"
let loop_ctat_nl_ua = vrep_ctat_nl#branch[0]*1e6
echo "loop_ctat_nl_ua = $&loop_ctat_nl_ua"
alter vrng dc = 0
dc vstep 0 7 1
let iout = -vsink#branch
wrdata lin_low.txt iout
wrdata lin_loops_low.txt vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch
let points = length(iout)
echo "points = $&points"

* UNTRIMMED FULL SCALE AT 27 C, WHERE THE UNTRIMMED BUDGET APPLIES
* reset comes first because it undoes an option temp placed before it
reset
option temp=27
alter vstep dc = 7
op
let untrimmed_fs_27_ua = -vsink#branch*1e6
echo "untrimmed_fs_27_ua = $&untrimmed_fs_27_ua"
* user and system seconds of this run, for the bench time record
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
