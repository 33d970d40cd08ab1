cbspal_bufd input change in T3 against static and return-to-zero inputs

* CORNER AND CELL
* run.sh writes both files into the run folder of each corner.
.include corner.inc
.include cell.inc

* PARAMETERS
.param per=80n ph={per/4} cload=10f

* POWER CLOCK
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})
vpc3 pc3 0 pulse({vdd} 0 {ph} {ph} {ph} {ph} {per})
vdis dis 0 pulse(0 {vdd} 0 {per/16} {per/16} {per/8} {per})
vnw vnw 0 {vdd}

* CASE A STATIC INPUT
vpc1s pc1 pc1s 0
vpc3s pc3 pc3s 0
vdiss dis diss 0
vnws vnw vnws 0
vas as 0 {vdd}
vans ans 0 0
xs as ans ys yns pc1s pc3s diss vnws 0 cbspal_bufd
cys ys 0 {cload}
cyns yns 0 {cload}

* CASE B INPUT FALLS IN T3
vpc1c pc1 pc1c 0
vpc3c pc3 pc3c 0
vdisc dis disc 0
vnwc vnw vnwc 0
vac ac 0 pwl(0 {vdd} {per+2*ph} {vdd} {per+3*ph} 0)
vanc anc 0 pwl(0 0 {per+2*ph} 0 {per+3*ph} {vdd})
xc ac anc yc ync pc1c pc3c disc vnwc 0 cbspal_bufd
cyc yc 0 {cload}
cync ync 0 {cload}

* CASE C RETURN TO ZERO INPUT
vpc1r pc1 pc1r 0
vpc3r pc3 pc3r 0
vdisr dis disr 0
vnwr vnw vnwr 0
var ar 0 pulse(0 {vdd} 0 {ph} {ph} {ph} {per})
vanr anr 0 0
xr ar anr yr ynr pc1r pc3r disr vnwr 0 cbspal_bufd
cyr yr 0 {cload}
cynr ynr 0 {cload}

.control
set num_threads=1
tran 20p 160n 0 20p

* ENERGY OF THE SECOND CYCLE
let ps = v(pc1)*i(vpc1s) + v(pc3)*i(vpc3s) + v(dis)*i(vdiss) + v(vnw)*i(vnws)
let pc = v(pc1)*i(vpc1c) + v(pc3)*i(vpc3c) + v(dis)*i(vdisc) + v(vnw)*i(vnwc)
let pr = v(pc1)*i(vpc1r) + v(pc3)*i(vpc3r) + v(dis)*i(vdisr) + v(vnw)*i(vnwr)
meas tran es integ ps from=80n to=160n
meas tran ec integ pc from=80n to=160n
meas tran er integ pr from=80n to=160n

* OUTPUT STATE
meas tran yc_t3 find v(yc) at=130n
meas tran ync_t3 find v(ync) at=130n
meas tran yc_end find v(yc) at=160n
meas tran ync_end find v(ync) at=160n
meas tran ipc1c_peak max i(vpc1c) from=140n to=160n
meas tran ipc1r_peak max i(vpc1r) from=140n to=160n

let es_fj = es*1e15
let ec_fj = ec*1e15
let er_fj = er*1e15
let ipc1c_ua = ipc1c_peak*1e6
let ipc1r_ua = ipc1r_peak*1e6
echo "result case3_static_fJ = $&es_fj"
echo "result case3_change_in_t3_fJ = $&ec_fj"
echo "result case3_return_to_zero_fJ = $&er_fj"
echo "result case3_change_Y_mid_T3_V = $&yc_t3"
echo "result case3_change_Y_N_mid_T3_V = $&ync_t3"
echo "result case3_change_Y_end_T4_V = $&yc_end"
echo "result case3_change_Y_N_end_T4_V = $&ync_end"
echo "result case3_change_PC1_peak_T4_uA = $&ipc1c_ua"
echo "result case3_return_to_zero_PC1_peak_T4_uA = $&ipc1r_ua"
.endc

.end
