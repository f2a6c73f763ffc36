* trim search fixture: I(code) = 50 uA + code * 1 uA into vsum
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vbase base 0 1.8
r4 t4 sum 112.5k
r3 t3 sum 225k
r2 t2 sum 450k
r1 t1 sum 900k
r0 t0 sum 1.8meg
rbase base sum 36k
vsum sum 0 0
