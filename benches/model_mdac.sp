Model parameters of MDAC2: residue at the end of its window at six input levels, MDAC3 sampling it as load
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/strongarm.spice
.include ../spice/mdac23.spice
.param vdd=1.2
.param vdi=0

* One sampling phase after init, then MDAC2 amplifies from 71.5 ns; the residue is read at 109.5 ns, where the
* next stage's window ends. Ideal references (VREFP - VREFN = 0.4 V); the model scales the DAC step by the
* converter's own reference difference.

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vt55 t55 0 0.55
vt65 t65 0 0.65
vinp inp 0 {0.6 + vdi/2}
vinn inn 0 {0.6 - vdi/2}

* phases: init to 20 ns; sample 21 to 70 ns (early edge at 69.5 ns); amplify from 71.5 ns; the comparators
* strobe on the early sampling edge
vinit init 0 pwl 0 {vdd} 20n {vdd} 20.2n 0
vinitb initb 0 pwl 0 0 20n 0 20.2n {vdd}
vps ps 0 pwl 0 0 21n 0 21.2n {vdd} 70n {vdd} 70.2n 0
vpsb psb 0 pwl 0 {vdd} 21n {vdd} 21.2n 0 70n 0 70.2n {vdd}
vpse pse 0 pwl 0 0 21n 0 21.2n {vdd} 69.5n {vdd} 69.7n 0
vpseb pseb 0 pwl 0 {vdd} 21n {vdd} 21.2n 0 69.5n 0 69.7n {vdd}
vpa pa 0 pwl 0 0 71.5n 0 71.7n {vdd}
vpab pab 0 pwl 0 {vdd} 71.5n {vdd} 71.7n 0
vstb stb 0 pwl 0 0 69.5n 0 69.7n {vdd}
vstb3 stb3 0 0

xm2 inp inn o2p o2n ps psb pse pseb pa pab pa pab stb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s21 s20 vdd 0 mdac23
xm3 o2p o2n o3p o3n pa pab pa pab ps psb ps psb stb3 init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s31 s30 vdd 0 mdac23

.control
save o2p o2n s21 s20
let levels = vector(6)
let levels[0] = -0.3
let levels[1] = -0.15
let levels[2] = -0.05
let levels[3] = 0.05
let levels[4] = 0.15
let levels[5] = 0.3
let k = 0
while k < 6
  let lk = levels[k]
  let vp = 0.6 + lk/2
  let vn = 0.6 - lk/2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 0.1n 110n
  let vres = v(o2p) - v(o2n)
  let dec = (v(s21) gt 0.6) + (v(s20) gt 0.6) - 1
  meas tran rv find vres at=109.5n
  meas tran dv find dec at=109.5n
  echo "mdac_point $&lk $&rv $&dv"
  let k = k + 1
end
.endc
.end
