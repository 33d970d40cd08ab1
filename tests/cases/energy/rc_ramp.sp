ideal RC on a power-clock ramp

* One period of 80 ns: rise in T2, hold in T3, fall in T4, as PC1. Each 20 ns ramp
* into 10 kOhm and 10 fF dissipates (RC/T) C V^2, 0.5445 fJ at 3.3 V.
.param vdd=3.3 per=80n ph={per/4}
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})
vsense pc1 node 0
r1 node out 10k
c1 out 0 10f

.control
set num_threads=1
tran 20p 80n 0 20p
let p = v(pc1)*i(vsense)
meas tran e integ p from=0 to=80n
let e_cycle_fj = e*1e15
echo "e_cycle_fj = $&e_cycle_fj"
.endc

.end
