ideal rails at the end of T1

* One 80 ns cycle. DIS takes the residue of the high rail down through T1, linearly
* from 10 ns to 30 ns, so at the end of T1 (20 ns) it stands halfway. In case y that is
* 0.15 V on Y against 0.1 V on Y_N, in case yn 0.2 V on Y_N against 0.12 V on Y.
.param vdd=3.3 per=80n ph={per/4}
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})

* CASE Y
vy_y y_y 0 pwl(0 0.25 10n 0.25 30n 0.05)
vyn_y yn_y 0 0.1
bhigh_y high_y 0 v = max(v(y_y), v(yn_y))

* CASE Y_N
vy_yn y_yn 0 0.12
vyn_yn yn_yn 0 pwl(0 0.3 10n 0.3 30n 0.1)
bhigh_yn high_yn 0 v = max(v(y_yn), v(yn_yn))

.control
set num_threads=1
let period = 80n
let step = period/4000
let t0 = 0
let tramp = t0 + period/4
tran $&step $&period 0 $&step

foreach case y yn
  meas tran vt1 find v(high_{$case}) at=$&tramp
  echo "t1_{$case}_v = $&vt1"
end
.endc

.end
