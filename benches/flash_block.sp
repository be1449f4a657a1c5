* Flash with the converter's own references (refgen and bias): threshold error of each comparator at the
* flash input by bisection, and decision time at 1 mV
.include ../build/xschem/strongarm.spice
.include ../build/xschem/strongarm_mid.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include ../spice/flash.spice
.include ../spice/refgen.spice
.options method=gear reltol=1e-4
* Two cap nodes in refgen rest on leakage alone outside boost, which leaves the operating point singular at -20 C.
.options rshunt=1e12

vsup vdd 0 {vdd}
vgnd vss 0 0

* MDAC3 output: OTA in closed loop at the end of p1, ~200 Ohm at the strobe edge, with
* 250 fF per side of wiring, feedback and sampling caps
vinp sinp 0 0.6
vinn sinn 0 0.6
* -0.3 V before 10 ns: the first strobe leaves every comparator low
vprep sinpx sinp pulse(-0.15 0 10n 0.2n 0.2n 100n 200n)
vpren sinnx sinn pulse(0.15 0 10n 0.2n 0.2n 100n 200n)
rinp sinpx inp 200
rinn sinnx inn 200
cinp inp 0 0.25p
cinn inn 0 0.25p

* references: refgen and bias as in the converter, settled (operating point), VREF 0.4 V
vref vref 0 0.4
vpd pd 0 0
vpdb pdb 0 {vdd}
vbst boost 0 0
iib vdd ibias 1u
rib vdd ibias 10meg
xb ibias pd vbn vbp vdd vss bias
xr vref pd pdb boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd vss refgen
* MDAC2's two comparators strobe with the flash and draw from t55 and t65 through 20 kOhm
xm2u mcm mcm m65 m55 strobe m2u m2ub vdd vss strongarm
xm2l mcm mcm m55 m65 strobe m2l m2lb vdd vss strongarm
xrm65 t65 m65 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xrm55 t55 m55 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
vmc vmc 0 0.6
xrmc vmc mcm vss rppd w=0.5e-6 l=38e-6 m=1 b=0
* other readers of the references: 0.5 pF of wiring and switch load on each
cl1 vcm 0 0.5p
cl2 vcmi 0 0.5p
cl3 t45 0 0.2p
cl4 t50 0 0.2p
cl5 t55 0 0.3p
cl7 t65 0 0.3p
cl8 t70 0 0.2p
cl9 t75 0 0.2p

* strobe from the clock generator (cmpb): edges at 1 ns and 61 ns, 5 ns high; the input steps at 10 ns
vstr strobe 0 pulse(0 {vdd} 1n 0.15n 0.15n 5n 60n)

xflash inp inn t45 t50 t55 t60 t65 t70 t75 strobe f0 f1 f2 f3 f4 f5 f6 vdd vss flash
* correction-logic inputs
cf0 f0 0 10f
cf1 f1 0 10f
cf2 f2 0 10f
cf3 f3 0 10f
cf4 f4 0 10f
cf5 f5 0 10f
cf6 f6 0 10f

.control
set noaskquit
save v(vdd) v(strobe) v(t55) v(vcm) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
let vcm = 0.6
let nominal = vector(7) * 0.1 - 0.3
let errors = vector(7) * 0
let tdec = vector(7) * 0
let k = 0
while k < 7
* bisection on the second strobe, output read after the strobe has fallen (SR latch holds)
  let lo = nominal[k] - 0.04
  let hi = nominal[k] + 0.04
  let j = 0
  while j < 8
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 0.1n 68n
    let fk = v(f0)
    if k = 1
      let fk = v(f1)
    end
    if k = 2
      let fk = v(f2)
    end
    if k = 3
      let fk = v(f3)
    end
    if k = 4
      let fk = v(f4)
    end
    if k = 5
      let fk = v(f5)
    end
    if k = 6
      let fk = v(f6)
    end
    if fk[length(fk) - 1] > 0.5 * v(vdd)[0]
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let errors[k] = 1000 * ((lo + hi) / 2 - nominal[k])
  let e = errors[k]
  echo "threshold_err_mv = $&e"
* decision time 1 mV above the threshold, output flipping from low
  let mid = hi + 0.001
  let vp = vcm + mid / 2
  let vn = vcm - mid / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 20p 68n
  let fk = v(f0)
  if k = 1
    let fk = v(f1)
  end
  if k = 2
    let fk = v(f2)
  end
  if k = 3
    let fk = v(f3)
  end
  if k = 4
    let fk = v(f4)
  end
  if k = 5
    let fk = v(f5)
  end
  if k = 6
    let fk = v(f6)
  end
  let vhalf = 0.5 * v(vdd)[0]
  meas tran td trig v(strobe) val=$&vhalf rise=2 targ fk val=$&vhalf rise=last
  let tdec[k] = 1e9 * td
  let k = k + 1
end
let max_threshold_err_mv = vecmax(abs(errors))
let decision_ns = vecmax(tdec)
print tdec
echo "max_threshold_err_mv = $&max_threshold_err_mv"
echo "decision_ns = $&decision_ns"
.endc
.end
