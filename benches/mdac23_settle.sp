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

* Three sample-and-amplify cycles at 10 MHz after init, so that the output common mode and the CMFB have
* settled, then MDAC2 amplifies from ta = 371.5 ns on. That amplify phase is held past the window so that the
* residue at ta + tw can be compared with its settled value 112 ns later; the first is what the next stage
* samples. The input sits near full scale, so the residue steps by about 0.38 V differential each cycle.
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

* phases: init to 20 ns; sampling 21 to 70 ns of each cycle (early edge at 69.5 ns); amplify from 71.5 ns to
* 120 ns, and from 371.5 ns to the end in the fourth cycle; MDAC2's comparators strobe on the early sampling edge
vinit init 0 pwl 0 {vdd} 20n {vdd} 20.2n 0
vinitb initb 0 pwl 0 0 20n 0 20.2n {vdd}
vps ps 0 pwl 0n 0 21n 0 21.2n {vdd} 70n {vdd} 70.2n 0 121n 0 121.2n {vdd} 170n {vdd} 170.2n 0 221n 0 221.2n
+ {vdd} 270n {vdd} 270.2n 0 321n 0 321.2n {vdd} 370n {vdd} 370.2n 0
vpsb psb 0 pwl 0n {vdd} 21n {vdd} 21.2n 0 70n 0 70.2n {vdd} 121n {vdd} 121.2n 0 170n 0 170.2n {vdd} 221n {vdd}
+ 221.2n 0 270n 0 270.2n {vdd} 321n {vdd} 321.2n 0 370n 0 370.2n {vdd}
vpse pse 0 pwl 0n 0 21n 0 21.2n {vdd} 69.5n {vdd} 69.7n 0 121n 0 121.2n {vdd} 169.5n {vdd} 169.7n 0 221n 0
+ 221.2n {vdd} 269.5n {vdd} 269.7n 0 321n 0 321.2n {vdd} 369.5n {vdd} 369.7n 0
vpseb pseb 0 pwl 0n {vdd} 21n {vdd} 21.2n 0 69.5n 0 69.7n {vdd} 121n {vdd} 121.2n 0 169.5n 0 169.7n {vdd} 221n
+ {vdd} 221.2n 0 269.5n 0 269.7n {vdd} 321n {vdd} 321.2n 0 369.5n 0 369.7n {vdd}
vpa pa 0 pwl 0n 0 71.5n 0 71.7n {vdd} 120n {vdd} 120.2n 0 171.5n 0 171.7n {vdd} 220n {vdd} 220.2n 0 271.5n 0
+ 271.7n {vdd} 320n {vdd} 320.2n 0 371.5n 0 371.7n {vdd}
vpab pab 0 pwl 0n {vdd} 71.5n {vdd} 71.7n 0 120n 0 120.2n {vdd} 171.5n {vdd} 171.7n 0 220n 0 220.2n {vdd}
+ 271.5n {vdd} 271.7n 0 320n 0 320.2n {vdd} 371.5n {vdd} 371.7n 0
vstb stb 0 pwl 0n 0 69.5n 0 69.7n {vdd} 120n {vdd} 120.2n 0 169.5n 0 169.7n {vdd} 220n {vdd} 220.2n 0 269.5n 0
+ 269.7n {vdd} 320n {vdd} 320.2n 0 369.5n 0 369.7n {vdd}
vstb3 stb3 0 0

xm2 inp inn o2p o2n ps psb pse pseb pa pab pa pab stb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s21 s20 vdd 0 mdac23
* MDAC3 samples MDAC2's output while MDAC2 amplifies
xm3 o2p o2n o3p o3n pa pab pa pab ps psb ps psb stb3 init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s31 s30 vdd 0 mdac23

.control
save o2p o2n vcm s21 s20 xm2.xsc.xp xm2.xsc.xn
tran 0.1n 560n
let od = v(o2p) - v(o2n)
meas tran res_end find od at=521.5n
meas tran res_tw find od at=409.5n
let ocm = (v(o2p) + v(o2n))/2 - v(vcm)
meas tran ocm_v find ocm at=409.5n
let out_cm_mv = 1000*ocm_v
let err = 100*(res_tw - res_end)/0.8
let ideal = 2*0.39 - 0.4
let gerr = 100*(res_end - ideal)/0.8
echo "residue_v = $&res_tw"
echo "settle_err_pct = $&err"
echo "static_err_pct = $&gerr"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
