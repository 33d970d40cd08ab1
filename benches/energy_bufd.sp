cbspal_bufd energy, balance and delay against hv_xor2_x1

* STATIC REFERENCE
.include cells/hv_xor2_x1/hv_xor2_x1.spice

* PARAMETERS
* Cycle k applies bit k of each pattern. Cycle 0 is the warm-up. The cell runs
* A = 1, then 0 0 1 1 four times, so each of its four transitions occurs four times.
* The reference runs the de Bruijn sequence of AB = 11, 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11.
.param per=80n ph={per/4} cload=10f edge=0.2n cwire=5f
.param dis_swing=1.2
.param cycles=17 pat_a=104857 pat_b=0 ref_a=128161 ref_b=105353
.func bit(pattern, k) {floor(pattern/pow(2, k)) - 2*floor(pattern/pow(2, k + 1))}
.func now(pattern) {bit(pattern, floor(time/per))}
.func before(pattern) {bit(pattern, floor(time/per) - 1)}
.func held(pattern) {before(pattern) + (now(pattern) - before(pattern))*min(1, (time - per*floor(time/per))/edge)}
* The previous stage takes its data in its own T1, a quarter period ahead of ours.
.func ahead(pattern) {bit(pattern, floor((time + ph)/per))}
.func ahead_before(pattern) {bit(pattern, floor((time + ph)/per) - 1)}
.func ahead_held(pattern) {ahead_before(pattern) + (ahead(pattern) - ahead_before(pattern))*min(1, (time + ph - per*floor((time + ph)/per))/edge)}
.csparam vdd={vdd}
.csparam dis_swing={dis_swing}
.csparam cycles={cycles}
.csparam pat_a={pat_a}
.csparam pat_b={pat_b}
.csparam ref_a={ref_a}
.csparam ref_b={ref_b}

* POWER CLOCK
* pc0, pc2 and dis0 are the PC1, PC3 and DIS of the previous stage.
* vedge and vedge0 only put breakpoints at both ends of the static input edges.
vpc0 pc0 0 pulse(0 {vdd} 0 {ph} {ph} {ph} {per})
vpc2 pc2 0 pulse({vdd} 0 0 {ph} {ph} {ph} {per})
vdis0 dis0 0 pulse(0 {min(dis_swing, vdd)} {3*ph} {per/16} {per/16} {per/8} {per})
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})
vpc3 pc3 0 pulse({vdd} 0 {ph} {ph} {ph} {ph} {per})
vdis dis 0 pulse(0 {min(dis_swing, vdd)} 0 {per/16} {per/16} {per/8} {per})
vnw vnw 0 {vdd}
vedge edge 0 pulse(0 1 0 {edge} {edge} {ph} {per})
redge edge 0 1meg
vedge0 edge0 0 pulse(0 1 {3*ph} {edge} {edge} {ph} {per})
redge0 edge0 0 1meg

* RETURN-TO-ZERO DRIVE
* Each input pair comes from a cbspal_bufd of the previous stage with cwire on each rail.
ba_d a_d 0 v = {vdd}*ahead_held(pat_a)
ban_d an_d 0 v = {vdd}*(1 - ahead_held(pat_a))
xa_d a_d an_d a_r an_r pc0 pc2 dis0 vnw 0 cbspal_bufd
ca_r a_r 0 {cwire}
can_r an_r 0 {cwire}

vpc1_r pc1 pc1_r 0
vpc3_r pc3 pc3_r 0
vdis_r dis dis_r 0
vnw_r vnw vnw_r 0
x_r a_r an_r y_r yn_r pc1_r pc3_r dis_r vnw_r 0 cbspal_bufd
cy_r y_r 0 {cload}
cyn_r yn_r 0 {cload}
bhigh_r high_r 0 v = max(v(y_r), v(yn_r))

* STATIC DRIVE
ba_s a_s 0 v = {vdd}*held(pat_a)
ban_s an_s 0 v = {vdd}*(1 - held(pat_a))
vpc1_s pc1 pc1_s 0
vpc3_s pc3 pc3_s 0
vdis_s dis dis_s 0
vnw_s vnw vnw_s 0
x_s a_s an_s y_s yn_s pc1_s pc3_s dis_s vnw_s 0 cbspal_bufd
cy_s y_s 0 {cload}
cyn_s yn_s 0 {cload}
bhigh_s high_s 0 v = max(v(y_s), v(yn_s))

* REFERENCE
ba_x a_x 0 v = {vdd}*held(ref_a)
bb_x b_x 0 v = {vdd}*held(ref_b)
vnw_x vnw vnw_x 0
x_x a_x b_x y_x vnw_x 0 hv_xor2_x1
cy_x y_x 0 {cload}

.control
set num_threads=1
let half = vdd/2
let dis_v = min(dis_swing, vdd)
* the cell's n+ nodes besides its rails
set nplus = ( f )
echo "bench cbspal_bufd inputs 1 vdd $&vdd dis $&dis_v cycles $&cycles"

foreach per 800n 80n 8n
  alterparam per=$per
  reset
  let period = $per
  let step = period/4000
  let stop = cycles*period
  tran $&step $&stop 0 $&step

  let pclk_r = v(pc1)*i(vpc1_r) + v(pc3)*i(vpc3_r)
  let pclk_s = v(pc1)*i(vpc1_s) + v(pc3)*i(vpc3_s)
  let pvnw_r = v(vnw)*i(vnw_r)
  let pvnw_s = v(vnw)*i(vnw_s)
  let pvnw_x = v(vnw)*i(vnw_x)
  * M1 and M2 sit in an NWell tied to PC1, so a rail left above PC1 forward-biases its P+ drain.
  let fwd_r = v(high_r) - v(pc1)
  let fwd_s = v(high_s) - v(pc1)

  * N+ NODES
  * The rails and F are n+ diffusions over the substrate on VSS, so one
  * pulled below 0 V forward-biases its junction by that much.
  foreach drive r s
    let nfwd_{$drive} = -min(v(y_{$drive}), v(yn_{$drive}))
    foreach node $nplus
      let nfwd_{$drive} = max(nfwd_{$drive}, -v(x_{$drive}.{$node}))
    end
  end

  * CYCLES
  * Outputs are read in mid T3, the reference's just before the next edge.
  let k = 0
  while k < cycles
    let t0 = k*period
    let t1 = t0 + period
    let tdis = t0 + period/16
    let tramp = t0 + period/4
    let thold = t0 + 5*period/8
    let tend = t1 - period/16
    let a = floor(pat_a/2^k) - 2*floor(pat_a/2^(k + 1))
    let f = a
    let xa = floor(ref_a/2^k) - 2*floor(ref_a/2^(k + 1))
    let xb = floor(ref_b/2^k) - 2*floor(ref_b/2^(k + 1))
    let xf = xa + xb - 2*xa*xb

    foreach drive r s
      meas tran eclk integ pclk_{$drive} from=$&t0 to=$&t1
      meas tran qdis integ i(vdis_{$drive}) from=$&t0 to=$&tdis
      meas tran evnw integ pvnw_{$drive} from=$&t0 to=$&t1
      meas tran vy find v(y_{$drive}) at=$&thold
      meas tran vyn find v(yn_{$drive}) at=$&thold
      meas tran delay trig v(pc1) val=$&half rise=1 td=$&t0 targ v(high_{$drive}) val=$&half rise=1 td=$&t0
      meas tran fwd max fwd_{$drive} from=$&t0 to=$&t1
      meas tran vt1 find v(high_{$drive}) at=$&tramp
      meas tran nfwd max nfwd_{$drive} from=$&t0 to=$&t1
      echo "cycle $per $drive $&k a=$&a b=0 y=$&f eclk=$&eclk qdis=$&qdis evnw=$&evnw vy=$&vy vyn=$&vyn delay=$&delay fwd=$&fwd t1=$&vt1 nfwd=$&nfwd"
    end

    meas tran evnw integ pvnw_x from=$&t0 to=$&t1
    meas tran vy find v(y_x) at=$&tend
    echo "cycle $per x $&k a=$&xa b=$&xb y=$&xf eclk=0 qdis=0 evnw=$&evnw vy=$&vy vyn=0 delay=0 fwd=0 t1=0 nfwd=0"
    let k = k + 1
  end
end
.endc

.end
