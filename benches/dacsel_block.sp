MDAC2's DAC select after a slow decision: input within microvolts of the upper threshold, previous decision opposite
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/strongarm.spice
.include ../spice/mdac23.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* MDAC2 with MDAC3 sampling it, phases as in the settling deck: init to 20 ns, sampling 21 to 70 ns of each
* cycle (early edge at 69.5 ns), the comparators strobing at 69.7 ns, amplify from 71.5 ns. The strobe leads
* amplify by 1.8 ns, less than the converter's extension plus non-overlap (4 to 8.5 ns), so that a slow
* decision lands inside amplify here. The second amplify phase (171.5 ns on) is held, so that the residue at
* 38 ns into it (the amplify window at slow) can be compared with its value 110 ns later.
* Case a: previous input +0.3 V (up), then just below the upper threshold, decision mid. Case b: previous
* input 0 V (mid), then just above it, decision up. Each threshold is found by bisection on its own case, to
* 1 uV within 100 +- 2 mV, and the input is set 1 uV from it.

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

* input: vprev in the first cycle, vx from 120.5 ns
vprev vprev 0 0.3
vx vx 0 0.1
vu u 0 pwl 0 0 120.5n 0 121n 1
edi dif 0 vol='v(vprev)*(1 - v(u)) + v(vx)*v(u)'
einp inp 0 vol='0.6 + v(dif)/2'
einn inn 0 vol='0.6 - v(dif)/2'

vinit init 0 pwl 0 {vdd} 20n {vdd} 20.2n 0
vinitb initb 0 pwl 0 0 20n 0 20.2n {vdd}
vps ps 0 pwl 0n 0 21n 0 21.2n {vdd} 70n {vdd} 70.2n 0 121n 0 121.2n {vdd} 170n {vdd} 170.2n 0
vpsb psb 0 pwl 0n {vdd} 21n {vdd} 21.2n 0 70n 0 70.2n {vdd} 121n {vdd} 121.2n 0 170n 0 170.2n {vdd}
vpse pse 0 pwl 0n 0 21n 0 21.2n {vdd} 69.5n {vdd} 69.7n 0 121n 0 121.2n {vdd} 169.5n {vdd} 169.7n 0
vpseb pseb 0 pwl 0n {vdd} 21n {vdd} 21.2n 0 69.5n 0 69.7n {vdd} 121n {vdd} 121.2n 0 169.5n 0 169.7n {vdd}
vpa pa 0 pwl 0n 0 71.5n 0 71.7n {vdd} 120n {vdd} 120.2n 0 171.5n 0 171.7n {vdd}
vpab pab 0 pwl 0n {vdd} 71.5n {vdd} 71.7n 0 120n 0 120.2n {vdd} 171.5n {vdd} 171.7n 0
vstb stb 0 pwl 0n 0 69.5n 0 69.7n {vdd} 120n {vdd} 120.2n 0 169.5n 0 169.7n {vdd}
vstb3 stb3 0 0

xm2 inp inn o2p o2n ps psb pse pseb pa pab pa pab stb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s21 s20 vdd 0 mdac23
xm3 o2p o2n o3p o3n pa pab pa pab ps psb ps psb stb3 init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp 0
+ s31 s30 vdd 0 mdac23

.control
set noaskquit
let vh = 0.6
* scalars used across analyses are made before the first one, where every later plot can see them
let vth = 0
let v1 = 0
let cases = vector(2)
let res_err = vector(2)
let settle_err = vector(2)
let dec_ns = vector(2)
let wrong_ns = vector(2)
let sel_ns = vector(2)
let c = 0
while c < 2
  * case a: from up to just below; case b: from mid to just above
  let pv = 0.3
  let side = -1
  if c = 1
    let pv = 0
    let side = 1
  end
  alter vprev dc = $&pv
  let lo = 0.098
  let hi = 0.102
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alter vx dc = $&mid
    save s21
    tran 0.1n 185n
    let d = v(s21)[length(v(s21)) - 1]
    if d > vh
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let vth = (lo + hi)/2
  let cases[c] = vth
  let v1 = vth + side*1e-6
  alter vx dc = $&v1
  save o2p o2n s21 s20 xm2.xsc.up xm2.xsc.mid xm2.xsc.dn
  tran 0.1n 320n
  let od = v(o2p) - v(o2n)
  meas tran rw find od at=209.5n
  meas tran rs find od at=319.5n
  meas tran s1e find v(s21) at=319.5n
  meas tran s0e find v(s20) at=319.5n
  let dk = (s1e gt vh) + (s0e gt vh) - 1
  let res_err[c] = 1000*(rw - (2*v1 - 0.4*dk))
  let settle_err[c] = 1000*(rw - rs)
  * decision: the held output leaves the previous level
  * a failed meas keeps its old value, so each is reset first
  let td = 0
  let tsel = 0
  if c = 0
    meas tran td when v(s21)=$&vh fall=1 from=169.7n
    meas tran tsel when v(xm2.xsc.mid)=$&vh rise=last from=171n
    let wl = (v(xm2.xsc.up) gt vh) + (v(xm2.xsc.dn) gt vh)
  else
    meas tran td when v(s21)=$&vh rise=1 from=169.7n
    meas tran tsel when v(xm2.xsc.up)=$&vh rise=last from=171n
    let wl = (v(xm2.xsc.dn) gt vh)
  end
  let wi = 0
  meas tran wi integ wl from=171.6n to=319.5n
  let dec_ns[c] = 1e9*(td - 169.6e-9)
  let sel_ns[c] = 1e9*(tsel - 169.6e-9)
  * time that a level other than mid and the final one is on in amplify (pa at half supply from 171.6 ns)
  let wrong_ns[c] = 1e9*wi
  let c = c + 1
end
let threshold_a_mv = 1000*cases[0]
let threshold_b_mv = 1000*cases[1]
let res_err_a_mv = res_err[0]
let res_err_b_mv = res_err[1]
let settle_err_a_mv = settle_err[0]
let settle_err_b_mv = settle_err[1]
let decision_a_ns = dec_ns[0]
let decision_b_ns = dec_ns[1]
let select_a_ns = sel_ns[0]
let select_b_ns = sel_ns[1]
let wrong_level_a_ns = wrong_ns[0]
let wrong_level_b_ns = wrong_ns[1]
let res_err_mv = vecmax(abs(res_err))
let decision_ns = vecmax(dec_ns)
let wrong_level_ns = vecmax(wrong_ns)
print threshold_a_mv threshold_b_mv
print res_err_a_mv res_err_b_mv settle_err_a_mv settle_err_b_mv
print decision_a_ns decision_b_ns select_a_ns select_b_ns wrong_level_a_ns wrong_level_b_ns
print res_err_mv decision_ns wrong_level_ns
.endc
.end
