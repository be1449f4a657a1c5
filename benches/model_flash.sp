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

* MDAC3 output: OTA in closed loop at the end of p1, ~200 Ohm at the strobe edge, with 250 fF per side of
* wiring, feedback and sampling caps. One staircase serves all seven comparators, strobed together at every
* level: level 0 (-0.4 V) leaves every comparator low, then 90 levels 8 mV apart from -0.356 V to +0.356 V, so
* that each threshold is found within +-56 mV of its nominal; each level is applied about 4 ns before its strobe.
* The PWL lines are written by benches/stairs.py.
vlvl lvl 0 pwl
+ 0.0n -0.400 7.0n -0.400 7.2n -0.356 17.0n -0.356 17.2n -0.348 27.0n -0.348 27.2n -0.340 37.0n -0.340
+ 37.2n -0.332 47.0n -0.332 47.2n -0.324 57.0n -0.324 57.2n -0.316 67.0n -0.316 67.2n -0.308 77.0n -0.308
+ 77.2n -0.300 87.0n -0.300 87.2n -0.292 97.0n -0.292 97.2n -0.284 107.0n -0.284 107.2n -0.276 117.0n -0.276
+ 117.2n -0.268 127.0n -0.268 127.2n -0.260 137.0n -0.260 137.2n -0.252 147.0n -0.252 147.2n -0.244 157.0n -0.244
+ 157.2n -0.236 167.0n -0.236 167.2n -0.228 177.0n -0.228 177.2n -0.220 187.0n -0.220 187.2n -0.212 197.0n -0.212
+ 197.2n -0.204 207.0n -0.204 207.2n -0.196 217.0n -0.196 217.2n -0.188 227.0n -0.188 227.2n -0.180 237.0n -0.180
+ 237.2n -0.172 247.0n -0.172 247.2n -0.164 257.0n -0.164 257.2n -0.156 267.0n -0.156 267.2n -0.148 277.0n -0.148
+ 277.2n -0.140 287.0n -0.140 287.2n -0.132 297.0n -0.132 297.2n -0.124 307.0n -0.124 307.2n -0.116 317.0n -0.116
+ 317.2n -0.108 327.0n -0.108 327.2n -0.100 337.0n -0.100 337.2n -0.092 347.0n -0.092 347.2n -0.084 357.0n -0.084
+ 357.2n -0.076 367.0n -0.076 367.2n -0.068 377.0n -0.068 377.2n -0.060 387.0n -0.060 387.2n -0.052 397.0n -0.052
+ 397.2n -0.044 407.0n -0.044 407.2n -0.036 417.0n -0.036 417.2n -0.028 427.0n -0.028 427.2n -0.020 437.0n -0.020
+ 437.2n -0.012 447.0n -0.012 447.2n -0.004 457.0n -0.004 457.2n +0.004 467.0n +0.004 467.2n +0.012 477.0n +0.012
+ 477.2n +0.020 487.0n +0.020 487.2n +0.028 497.0n +0.028 497.2n +0.036 507.0n +0.036 507.2n +0.044 517.0n +0.044
+ 517.2n +0.052 527.0n +0.052 527.2n +0.060 537.0n +0.060 537.2n +0.068 547.0n +0.068 547.2n +0.076 557.0n +0.076
+ 557.2n +0.084 567.0n +0.084 567.2n +0.092 577.0n +0.092 577.2n +0.100 587.0n +0.100 587.2n +0.108 597.0n +0.108
+ 597.2n +0.116 607.0n +0.116 607.2n +0.124 617.0n +0.124 617.2n +0.132 627.0n +0.132 627.2n +0.140 637.0n +0.140
+ 637.2n +0.148 647.0n +0.148 647.2n +0.156 657.0n +0.156 657.2n +0.164 667.0n +0.164 667.2n +0.172 677.0n +0.172
+ 677.2n +0.180 687.0n +0.180 687.2n +0.188 697.0n +0.188 697.2n +0.196 707.0n +0.196 707.2n +0.204 717.0n +0.204
+ 717.2n +0.212 727.0n +0.212 727.2n +0.220 737.0n +0.220 737.2n +0.228 747.0n +0.228 747.2n +0.236 757.0n +0.236
+ 757.2n +0.244 767.0n +0.244 767.2n +0.252 777.0n +0.252 777.2n +0.260 787.0n +0.260 787.2n +0.268 797.0n +0.268
+ 797.2n +0.276 807.0n +0.276 807.2n +0.284 817.0n +0.284 817.2n +0.292 827.0n +0.292 827.2n +0.300 837.0n +0.300
+ 837.2n +0.308 847.0n +0.308 847.2n +0.316 857.0n +0.316 857.2n +0.324 867.0n +0.324 867.2n +0.332 877.0n +0.332
+ 877.2n +0.340 887.0n +0.340 887.2n +0.348 897.0n +0.348 897.2n +0.356
vmid mid 0 0.6
einp sinp mid lvl 0 0.5
einn sinn mid lvl 0 -0.5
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
tran 0.1n 915n
* decision on level j read at 10 ns (j + 1) + 9 ns, after its strobe has fallen (the SR latch holds)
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
  while j < 90
    let tm = (j + 1)*10n + 9n
    meas tran dm find fk at=$&tm
    if dm > half
      let highs = highs + 1
    else
      let lows = lows + 1
    end
    let j = j + 1
  end
* threshold between the last low and the first high level; a comparator found high on every level or low on
* every level gives no threshold
  let th = -0.356 + 0.008*lows - 0.004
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
