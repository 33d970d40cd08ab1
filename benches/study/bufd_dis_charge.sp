cbspal_bufd charge drawn by the DIS clock

* CORNER AND CELL
* run.sh writes both files into the run folder of each corner.
.include corner.inc
.include cell.inc

* PARAMETERS
.param per=80n ph={per/4} cload=10f
.csparam vdd={vdd}

* POWER CLOCK
vpc1 pc1 0 pulse(0 {vdd} {ph} {ph} {ph} {ph} {per})
vpc3 pc3 0 pulse({vdd} 0 {ph} {ph} {ph} {ph} {per})
vdis dis 0 pulse(0 {vdd} 0 {per/16} {per/16} {per/8} {per})
vnw vnw 0 {vdd}

* A=1 AFTER A=1
vpc1o pc1 pc1o 0
vpc3o pc3 pc3o 0
vdiso dis diso 0
vnwo vnw vnwo 0
vao ao 0 pulse(0 {vdd} 0 {ph} {ph} {ph} {per})
vano ano 0 0
xo ao ano yo yno pc1o pc3o diso vnwo 0 cbspal_bufd
cyo yo 0 {cload}
cyno yno 0 {cload}

* A=0 AFTER A=1
vpc1z pc1 pc1z 0
vpc3z pc3 pc3z 0
vdisz dis disz 0
vnwz vnw vnwz 0
vaz az 0 pwl(0 0 {ph} {vdd} {2*ph} {vdd} {3*ph} 0)
vanz anz 0 pwl(0 0 {per} 0 {per+ph} {vdd} {per+2*ph} {vdd} {per+3*ph} 0)
xz az anz yz ynz pc1z pc3z disz vnwz 0 cbspal_bufd
cyz yz 0 {cload}
cynz ynz 0 {cload}

.control
set num_threads=1
tran 20p 160n 0 20p

* CYCLE ENERGY
let po = v(pc1)*i(vpc1o) + v(pc3)*i(vpc3o) + v(dis)*i(vdiso) + v(vnw)*i(vnwo)
let pz = v(pc1)*i(vpc1z) + v(pc3)*i(vpc3z) + v(dis)*i(vdisz) + v(vnw)*i(vnwz)
meas tran eo integ po from=80n to=160n
meas tran ez integ pz from=80n to=160n

* DIS SOURCE
let pdo = v(dis)*i(vdiso)
let pdz = v(dis)*i(vdisz)
meas tran edo integ pdo from=80n to=160n
meas tran edz integ pdz from=80n to=160n
meas tran qdo integ i(vdiso) from=80n to=85n
meas tran qdz integ i(vdisz) from=80n to=85n
meas tran qdo_fall integ i(vdiso) from=95n to=100n
meas tran qdz_fall integ i(vdisz) from=95n to=100n

let eo_fj = eo*1e15
let ez_fj = ez*1e15
let e_mean_fj = (eo_fj + ez_fj)/2
let edo_fj = edo*1e15
let edz_fj = edz*1e15
let qdo_fc = qdo*1e15
let qdz_fc = qdz*1e15
let qdo_fall_fc = qdo_fall*1e15
let qdz_fall_fc = qdz_fall*1e15
let ldo_fj = vdd*qdo_fc
let ldz_fj = vdd*qdz_fc
let l_mean_fj = (ldo_fj + ldz_fj)/2
let ed_mean_fj = (edo_fj + edz_fj)/2
let e_driver_fj = e_mean_fj - ed_mean_fj + l_mean_fj
let share = l_mean_fj/e_driver_fj
echo "result case4_E_one_after_one_fJ = $&eo_fj"
echo "result case4_E_zero_after_one_fJ = $&ez_fj"
echo "result case4_E_mean_fJ = $&e_mean_fj"
echo "result case4_DIS_vi_one_after_one_fJ = $&edo_fj"
echo "result case4_DIS_vi_zero_after_one_fJ = $&edz_fj"
echo "result case4_DIS_rise_charge_one_after_one_fC = $&qdo_fc"
echo "result case4_DIS_rise_charge_zero_after_one_fC = $&qdz_fc"
echo "result case4_DIS_fall_charge_one_after_one_fC = $&qdo_fall_fc"
echo "result case4_DIS_fall_charge_zero_after_one_fC = $&qdz_fall_fc"
echo "result case4_DIS_VDD_Q_one_after_one_fJ = $&ldo_fj"
echo "result case4_DIS_VDD_Q_zero_after_one_fJ = $&ldz_fj"
echo "result case4_E_mean_with_DIS_as_VDD_Q_fJ = $&e_driver_fj"
echo "result case4_DIS_share_of_that = $&share"
.endc

.end
