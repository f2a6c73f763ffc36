* stiff behavioural inductor that ends in a timestep abort
v1 in 0 400
vsense in mid 0
bl mid out v = 100e-6 * ddt(i(vsense))
r1 out cap 0.001
c1 cap 0 470u
.control
tran 100n 20u 0 100n uic
echo "done = 1"
.endc
.end
