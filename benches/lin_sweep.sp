* lin_sweep: one DC sweep of every code per range, untrimmed reference
* SOLVER: as in lin.sp
.option klu noopiter itl2=20
.include spice/ibias_top.spice

* SUPPLY AND DUT
Vsup vsup 0 dc {vdd}
Rsup vsup VDD 1
xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top
* the solver starts with the kicks off, where a dead core is no solution
.nodeset v(xdut.xcore.gkp)=0 v(xdut.xcore.gkl)=0 v(xdut.xcore.gkn)=0

* CODE RAMP IN GRAY ORDER ONTO D5..D0, EACH PIN THROUGH 1 KOHM
* One bit moves at each step, which saves a fifth of the Newton iterations.
Vstep step 0 dc 0
Bd5 d5_s 0 V = {vdd} * abs((floor(v(step)/32 + 0.01) - 2*floor(v(step)/64 + 0.01)) - (floor(v(step)/64 + 0.01) - 2*floor(v(step)/128 + 0.01)))
Bd4 d4_s 0 V = {vdd} * abs((floor(v(step)/16 + 0.01) - 2*floor(v(step)/32 + 0.01)) - (floor(v(step)/32 + 0.01) - 2*floor(v(step)/64 + 0.01)))
Bd3 d3_s 0 V = {vdd} * abs((floor(v(step)/8 + 0.01) - 2*floor(v(step)/16 + 0.01)) - (floor(v(step)/16 + 0.01) - 2*floor(v(step)/32 + 0.01)))
Bd2 d2_s 0 V = {vdd} * abs((floor(v(step)/4 + 0.01) - 2*floor(v(step)/8 + 0.01)) - (floor(v(step)/8 + 0.01) - 2*floor(v(step)/16 + 0.01)))
Bd1 d1_s 0 V = {vdd} * abs((floor(v(step)/2 + 0.01) - 2*floor(v(step)/4 + 0.01)) - (floor(v(step)/4 + 0.01) - 2*floor(v(step)/8 + 0.01)))
Bd0 d0_s 0 V = {vdd} * abs((floor(v(step)/1 + 0.01) - 2*floor(v(step)/2 + 0.01)) - (floor(v(step)/2 + 0.01) - 2*floor(v(step)/4 + 0.01)))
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
dc vstep 0 63 1
let iout = -vsink#branch
wrdata lin_high.txt iout
alter vrng dc = 0
dc vstep 0 63 1
let iout = -vsink#branch
wrdata lin_low.txt iout
let points = length(iout)
echo "points = $&points"
* user and system seconds of this run, for the bench time record
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
