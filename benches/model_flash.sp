Model parameters of the flash: each comparator's threshold at the flash input from a staircase, with the
* converter's own references (refgen and bias)
.include ../build/xschem/strongarm.spice
.include ../build/xschem/strongarm_mid.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include ../spice/flash.spice
.include ../spice/refgen.spice
* Two cap nodes in refgen rest on leakage alone outside boost, which leaves the operating point singular at -20 C.
.options rshunt=1e12

vsup vdd 0 {vdd}
vgnd vss 0 0

* MDAC3 output: OTA in closed loop at the end of p1, ~200 Ohm at the strobe edge, with
* 250 fF per side of wiring, feedback and sampling caps. Staircase: level 0 (-0.4 V) leaves every comparator
* low; then twelve levels 6 mV apart from 33 mV below each nominal threshold, one a strobe, each applied 3 ns
* before its strobe
vinp sinp 0 pwl
+ 0 {0.6-0.400/2} 7n {0.6-0.400/2} 7.2n {0.6-0.333/2} 17n {0.6-0.333/2} 17.2n {0.6-0.327/2}
+ 27n {0.6-0.327/2} 27.2n {0.6-0.321/2} 37n {0.6-0.321/2} 37.2n {0.6-0.315/2} 47n {0.6-0.315/2}
+ 47.2n {0.6-0.309/2} 57n {0.6-0.309/2} 57.2n {0.6-0.303/2} 67n {0.6-0.303/2} 67.2n {0.6-0.297/2}
+ 77n {0.6-0.297/2} 77.2n {0.6-0.291/2} 87n {0.6-0.291/2} 87.2n {0.6-0.285/2} 97n {0.6-0.285/2}
+ 97.2n {0.6-0.279/2} 107n {0.6-0.279/2} 107.2n {0.6-0.273/2} 117n {0.6-0.273/2} 117.2n {0.6-0.267/2}
+ 127n {0.6-0.267/2} 127.2n {0.6-0.233/2} 137n {0.6-0.233/2} 137.2n {0.6-0.227/2} 147n {0.6-0.227/2}
+ 147.2n {0.6-0.221/2} 157n {0.6-0.221/2} 157.2n {0.6-0.215/2} 167n {0.6-0.215/2} 167.2n {0.6-0.209/2}
+ 177n {0.6-0.209/2} 177.2n {0.6-0.203/2} 187n {0.6-0.203/2} 187.2n {0.6-0.197/2} 197n {0.6-0.197/2}
+ 197.2n {0.6-0.191/2} 207n {0.6-0.191/2} 207.2n {0.6-0.185/2} 217n {0.6-0.185/2} 217.2n {0.6-0.179/2}
+ 227n {0.6-0.179/2} 227.2n {0.6-0.173/2} 237n {0.6-0.173/2} 237.2n {0.6-0.167/2} 247n {0.6-0.167/2}
+ 247.2n {0.6-0.133/2} 257n {0.6-0.133/2} 257.2n {0.6-0.127/2} 267n {0.6-0.127/2} 267.2n {0.6-0.121/2}
+ 277n {0.6-0.121/2} 277.2n {0.6-0.115/2} 287n {0.6-0.115/2} 287.2n {0.6-0.109/2} 297n {0.6-0.109/2}
+ 297.2n {0.6-0.103/2} 307n {0.6-0.103/2} 307.2n {0.6-0.097/2} 317n {0.6-0.097/2} 317.2n {0.6-0.091/2}
+ 327n {0.6-0.091/2} 327.2n {0.6-0.085/2} 337n {0.6-0.085/2} 337.2n {0.6-0.079/2} 347n {0.6-0.079/2}
+ 347.2n {0.6-0.073/2} 357n {0.6-0.073/2} 357.2n {0.6-0.067/2} 367n {0.6-0.067/2} 367.2n {0.6-0.033/2}
+ 377n {0.6-0.033/2} 377.2n {0.6-0.027/2} 387n {0.6-0.027/2} 387.2n {0.6-0.021/2} 397n {0.6-0.021/2}
+ 397.2n {0.6-0.015/2} 407n {0.6-0.015/2} 407.2n {0.6-0.009/2} 417n {0.6-0.009/2} 417.2n {0.6-0.003/2}
+ 427n {0.6-0.003/2} 427.2n {0.6+0.003/2} 437n {0.6+0.003/2} 437.2n {0.6+0.009/2} 447n {0.6+0.009/2}
+ 447.2n {0.6+0.015/2} 457n {0.6+0.015/2} 457.2n {0.6+0.021/2} 467n {0.6+0.021/2} 467.2n {0.6+0.027/2}
+ 477n {0.6+0.027/2} 477.2n {0.6+0.033/2} 487n {0.6+0.033/2} 487.2n {0.6+0.067/2} 497n {0.6+0.067/2}
+ 497.2n {0.6+0.073/2} 507n {0.6+0.073/2} 507.2n {0.6+0.079/2} 517n {0.6+0.079/2} 517.2n {0.6+0.085/2}
+ 527n {0.6+0.085/2} 527.2n {0.6+0.091/2} 537n {0.6+0.091/2} 537.2n {0.6+0.097/2} 547n {0.6+0.097/2}
+ 547.2n {0.6+0.103/2} 557n {0.6+0.103/2} 557.2n {0.6+0.109/2} 567n {0.6+0.109/2} 567.2n {0.6+0.115/2}
+ 577n {0.6+0.115/2} 577.2n {0.6+0.121/2} 587n {0.6+0.121/2} 587.2n {0.6+0.127/2} 597n {0.6+0.127/2}
+ 597.2n {0.6+0.133/2} 607n {0.6+0.133/2} 607.2n {0.6+0.167/2} 617n {0.6+0.167/2} 617.2n {0.6+0.173/2}
+ 627n {0.6+0.173/2} 627.2n {0.6+0.179/2} 637n {0.6+0.179/2} 637.2n {0.6+0.185/2} 647n {0.6+0.185/2}
+ 647.2n {0.6+0.191/2} 657n {0.6+0.191/2} 657.2n {0.6+0.197/2} 667n {0.6+0.197/2} 667.2n {0.6+0.203/2}
+ 677n {0.6+0.203/2} 677.2n {0.6+0.209/2} 687n {0.6+0.209/2} 687.2n {0.6+0.215/2} 697n {0.6+0.215/2}
+ 697.2n {0.6+0.221/2} 707n {0.6+0.221/2} 707.2n {0.6+0.227/2} 717n {0.6+0.227/2} 717.2n {0.6+0.233/2}
+ 727n {0.6+0.233/2} 727.2n {0.6+0.267/2} 737n {0.6+0.267/2} 737.2n {0.6+0.273/2} 747n {0.6+0.273/2}
+ 747.2n {0.6+0.279/2} 757n {0.6+0.279/2} 757.2n {0.6+0.285/2} 767n {0.6+0.285/2} 767.2n {0.6+0.291/2}
+ 777n {0.6+0.291/2} 777.2n {0.6+0.297/2} 787n {0.6+0.297/2} 787.2n {0.6+0.303/2} 797n {0.6+0.303/2}
+ 797.2n {0.6+0.309/2} 807n {0.6+0.309/2} 807.2n {0.6+0.315/2} 817n {0.6+0.315/2} 817.2n {0.6+0.321/2}
+ 827n {0.6+0.321/2} 827.2n {0.6+0.327/2} 837n {0.6+0.327/2} 837.2n {0.6+0.333/2}
vinn sinn 0 pwl
+ 0 {0.6+0.400/2} 7n {0.6+0.400/2} 7.2n {0.6+0.333/2} 17n {0.6+0.333/2} 17.2n {0.6+0.327/2}
+ 27n {0.6+0.327/2} 27.2n {0.6+0.321/2} 37n {0.6+0.321/2} 37.2n {0.6+0.315/2} 47n {0.6+0.315/2}
+ 47.2n {0.6+0.309/2} 57n {0.6+0.309/2} 57.2n {0.6+0.303/2} 67n {0.6+0.303/2} 67.2n {0.6+0.297/2}
+ 77n {0.6+0.297/2} 77.2n {0.6+0.291/2} 87n {0.6+0.291/2} 87.2n {0.6+0.285/2} 97n {0.6+0.285/2}
+ 97.2n {0.6+0.279/2} 107n {0.6+0.279/2} 107.2n {0.6+0.273/2} 117n {0.6+0.273/2} 117.2n {0.6+0.267/2}
+ 127n {0.6+0.267/2} 127.2n {0.6+0.233/2} 137n {0.6+0.233/2} 137.2n {0.6+0.227/2} 147n {0.6+0.227/2}
+ 147.2n {0.6+0.221/2} 157n {0.6+0.221/2} 157.2n {0.6+0.215/2} 167n {0.6+0.215/2} 167.2n {0.6+0.209/2}
+ 177n {0.6+0.209/2} 177.2n {0.6+0.203/2} 187n {0.6+0.203/2} 187.2n {0.6+0.197/2} 197n {0.6+0.197/2}
+ 197.2n {0.6+0.191/2} 207n {0.6+0.191/2} 207.2n {0.6+0.185/2} 217n {0.6+0.185/2} 217.2n {0.6+0.179/2}
+ 227n {0.6+0.179/2} 227.2n {0.6+0.173/2} 237n {0.6+0.173/2} 237.2n {0.6+0.167/2} 247n {0.6+0.167/2}
+ 247.2n {0.6+0.133/2} 257n {0.6+0.133/2} 257.2n {0.6+0.127/2} 267n {0.6+0.127/2} 267.2n {0.6+0.121/2}
+ 277n {0.6+0.121/2} 277.2n {0.6+0.115/2} 287n {0.6+0.115/2} 287.2n {0.6+0.109/2} 297n {0.6+0.109/2}
+ 297.2n {0.6+0.103/2} 307n {0.6+0.103/2} 307.2n {0.6+0.097/2} 317n {0.6+0.097/2} 317.2n {0.6+0.091/2}
+ 327n {0.6+0.091/2} 327.2n {0.6+0.085/2} 337n {0.6+0.085/2} 337.2n {0.6+0.079/2} 347n {0.6+0.079/2}
+ 347.2n {0.6+0.073/2} 357n {0.6+0.073/2} 357.2n {0.6+0.067/2} 367n {0.6+0.067/2} 367.2n {0.6+0.033/2}
+ 377n {0.6+0.033/2} 377.2n {0.6+0.027/2} 387n {0.6+0.027/2} 387.2n {0.6+0.021/2} 397n {0.6+0.021/2}
+ 397.2n {0.6+0.015/2} 407n {0.6+0.015/2} 407.2n {0.6+0.009/2} 417n {0.6+0.009/2} 417.2n {0.6+0.003/2}
+ 427n {0.6+0.003/2} 427.2n {0.6-0.003/2} 437n {0.6-0.003/2} 437.2n {0.6-0.009/2} 447n {0.6-0.009/2}
+ 447.2n {0.6-0.015/2} 457n {0.6-0.015/2} 457.2n {0.6-0.021/2} 467n {0.6-0.021/2} 467.2n {0.6-0.027/2}
+ 477n {0.6-0.027/2} 477.2n {0.6-0.033/2} 487n {0.6-0.033/2} 487.2n {0.6-0.067/2} 497n {0.6-0.067/2}
+ 497.2n {0.6-0.073/2} 507n {0.6-0.073/2} 507.2n {0.6-0.079/2} 517n {0.6-0.079/2} 517.2n {0.6-0.085/2}
+ 527n {0.6-0.085/2} 527.2n {0.6-0.091/2} 537n {0.6-0.091/2} 537.2n {0.6-0.097/2} 547n {0.6-0.097/2}
+ 547.2n {0.6-0.103/2} 557n {0.6-0.103/2} 557.2n {0.6-0.109/2} 567n {0.6-0.109/2} 567.2n {0.6-0.115/2}
+ 577n {0.6-0.115/2} 577.2n {0.6-0.121/2} 587n {0.6-0.121/2} 587.2n {0.6-0.127/2} 597n {0.6-0.127/2}
+ 597.2n {0.6-0.133/2} 607n {0.6-0.133/2} 607.2n {0.6-0.167/2} 617n {0.6-0.167/2} 617.2n {0.6-0.173/2}
+ 627n {0.6-0.173/2} 627.2n {0.6-0.179/2} 637n {0.6-0.179/2} 637.2n {0.6-0.185/2} 647n {0.6-0.185/2}
+ 647.2n {0.6-0.191/2} 657n {0.6-0.191/2} 657.2n {0.6-0.197/2} 667n {0.6-0.197/2} 667.2n {0.6-0.203/2}
+ 677n {0.6-0.203/2} 677.2n {0.6-0.209/2} 687n {0.6-0.209/2} 687.2n {0.6-0.215/2} 697n {0.6-0.215/2}
+ 697.2n {0.6-0.221/2} 707n {0.6-0.221/2} 707.2n {0.6-0.227/2} 717n {0.6-0.227/2} 717.2n {0.6-0.233/2}
+ 727n {0.6-0.233/2} 727.2n {0.6-0.267/2} 737n {0.6-0.267/2} 737.2n {0.6-0.273/2} 747n {0.6-0.273/2}
+ 747.2n {0.6-0.279/2} 757n {0.6-0.279/2} 757.2n {0.6-0.285/2} 767n {0.6-0.285/2} 767.2n {0.6-0.291/2}
+ 777n {0.6-0.291/2} 777.2n {0.6-0.297/2} 787n {0.6-0.297/2} 787.2n {0.6-0.303/2} 797n {0.6-0.303/2}
+ 797.2n {0.6-0.309/2} 807n {0.6-0.309/2} 807.2n {0.6-0.315/2} 817n {0.6-0.315/2} 817.2n {0.6-0.321/2}
+ 827n {0.6-0.321/2} 827.2n {0.6-0.327/2} 837n {0.6-0.327/2} 837.2n {0.6-0.333/2}
rinp sinp inp 200
rinn sinn inn 200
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

* strobe from the clock generator (cmpb): 5 ns high every 10 ns from 1 ns
vstr strobe 0 pulse(0 {vdd} 1n 0.15n 0.15n 5n 10n)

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
save v(vdd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
tran 0.1n 855n
* decision of strobe m read at 10 ns m + 9 ns, after the strobe has fallen (SR latch holds)
let half = 0.5*v(vdd)[0]
let k = 0
while k < 7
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
  let j = 0
  let lows = 0
  let highs = 0
  while j < 12
    let tm = (12*k + j + 1)*10n + 9n
    meas tran dm find fk at=$&tm
    if dm > half
      let highs = highs + 1
    else
      let lows = lows + 1
    end
    let j = j + 1
  end
* threshold between the last low and the first high level; a comparator found high on all twelve or low on
* all twelve levels gives no threshold
  let th = -0.3 + 0.1*k - 0.033 + 0.006*lows - 0.003
  if lows = 0
    echo "flash_outside $&k"
  end
  if highs = 0
    echo "flash_outside $&k"
  end
  echo "flash_point $&k $&th $&lows"
  let k = k + 1
end
.endc
.end
