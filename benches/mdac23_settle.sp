MDAC2 residue settling with its real load (MDAC3 sampling, its comparators)
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/strongarm.spice
.include ../spice/mdac23.spice
.param vdd=1.2
.param vdi=0.39
.options method=gear reltol=1e-4

* One sampling phase after init, then MDAC2 amplifies from ta on. The amplify phase is held past the window
* so that the residue at ta + tw can be compared with its settled value 112 ns later; the first is what the
* next stage samples. The input sits near full scale, so the residue steps by about 0.38 V differential.
* errN_pct is the error at ta + tw against the settled value, in percent of the 0.8 V differential full scale.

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

* phases: init to 20 ns; sample 21 to 70 ns (early edge at 69.5 ns); amplify from 71.5 ns; MDAC2's comparators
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
* MDAC3 samples MDAC2's output while MDAC2 amplifies
xm3 o2p o2n o3p o3n pa pab pa pab ps psb ps psb stb3 init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s31 s30 vdd 0 mdac23

.control
save o2p o2n s21 s20 xm2.xsc.xp xm2.xsc.xn
tran 0.1n 260n
let od = v(o2p) - v(o2n)
meas tran res_end find od at=221.5n
meas tran res_tw find od at=109.5n
meas tran ocm find v(o2p) at=109.5n
let err = 100*(res_tw - res_end)/0.8
let ideal = 2*0.39 - 0.4
let gerr = 100*(res_end - ideal)/0.8
echo "residue_v = $&res_tw"
echo "settle_err_pct = $&err"
echo "static_err_pct = $&gerr"
.endc
.end
