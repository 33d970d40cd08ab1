ideal RC charged by a step

* 3.3 V in 1 ps into 10 kOhm and 10 fF: the source delivers C V^2, 108.9 fJ,
* and half of it is dissipated. V times the charge drawn is C V^2 as well.
.param vdd=3.3
vdis dis 0 pwl(0 0 1n 0 1.001n {vdd})
vsense dis node 0
r1 node out 10k
c1 out 0 10f

.control
set num_threads=1
tran 0.1p 5n 0 0.1p
let p = v(dis)*i(vsense)
let pr = (v(node) - v(out))*i(vsense)
meas tran e integ p from=0 to=5n
meas tran e_r integ pr from=0 to=5n
meas tran q integ i(vsense) from=0 to=5n
let e_drawn_fj = e*1e15
let e_resistor_fj = e_r*1e15
let e_vq_fj = 3.3*q*1e15
echo "e_drawn_fj = $&e_drawn_fj"
echo "e_resistor_fj = $&e_resistor_fj"
echo "e_vq_fj = $&e_vq_fj"
.endc

.end
