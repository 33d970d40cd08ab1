ideal RC rail behind a power-clock ramp

* PC1 of a 125 MHz period (2 ns ramps) through 10 kOhm into 10 fF, the rising rail,
* beside a rail held at 0. The rail lags a slow ramp by RC, 0.1 ns at its 50 % point.
.param vdd=3.3 per=8n ph={per/4}
.csparam vdd={vdd}
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})
r1 pc1 y 10k
c1 y 0 10f
vlow y_n 0 0
bhigh high 0 v = max(v(y), v(y_n))

.control
set num_threads=1
tran 2p 16n 0 2p
let half = vdd/2
let t0 = 8n
meas tran delay trig v(pc1) val=$&half rise=1 td=$&t0 targ v(high) val=$&half rise=1 td=$&t0
let delay_ns = delay*1e9
echo "delay_ns = $&delay_ns"
.endc

.end
