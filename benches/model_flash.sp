Model parameters of the flash and the stage comparators: each comparator's threshold from a staircase, with the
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
* The six stage comparators (stages 1 to 3, each an upper and a lower one), each as in its stage: 20 kOhm gate
* feeds from the stage's input and from t65 and t55, 2 fF of wire on each gate. They read the staircase scaled
* to 0.05/0.356 about +0.1 V (upper) and -0.1 V (lower), 1.1 mV a level, so each threshold is found within
* +-50 mV of its nominal. As in the converter, MDAC2's pair strobes with the flash (cmpb) and those of MDAC1 and
* MDAC3 half a period later (cmpa), each level 8.8 ns after it is applied, and is read when the flash is.
eup sup mid lvl 0 {0.5*0.05/0.356}
eun sun mid lvl 0 {-0.5*0.05/0.356}
vupo supo sup 0.05
vuno suno sun -0.05
elp slp mid lvl 0 {0.5*0.05/0.356}
eln sln mid lvl 0 {-0.5*0.05/0.356}
vlpo slpo slp -0.05
vlno slno sln 0.05
rsup supo upp 200
rsun suno upn 200
rslp slpo lop 200
rsln slno lon 200
xc11 g11p g11n r11p r11n strobe2 s1_1 s1_1b vdd vss strongarm
xr11ip upp g11p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr11in upn g11n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr11rp t65 r11p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr11rn t55 r11n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xc10 g10p g10n r10p r10n strobe2 s1_0 s1_0b vdd vss strongarm
xr10ip lop g10p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr10in lon g10n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr10rp t55 r10p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr10rn t65 r10n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xc21 g21p g21n r21p r21n strobe s2_1 s2_1b vdd vss strongarm
xr21ip upp g21p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr21in upn g21n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr21rp t65 r21p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr21rn t55 r21n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xc20 g20p g20n r20p r20n strobe s2_0 s2_0b vdd vss strongarm
xr20ip lop g20p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr20in lon g20n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr20rp t55 r20p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr20rn t65 r20n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xc31 g31p g31n r31p r31n strobe2 s3_1 s3_1b vdd vss strongarm
xr31ip upp g31p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr31in upn g31n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr31rp t65 r31p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr31rn t55 r31n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xc30 g30p g30n r30p r30n strobe2 s3_0 s3_0b vdd vss strongarm
xr30ip lop g30p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr30in lon g30n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr30rp t55 r30p vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr30rn t65 r30n vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xw11p g11p vss cparasitic c=2f
xw11n g11n vss cparasitic c=2f
xw11rp r11p vss cparasitic c=2f
xw11rn r11n vss cparasitic c=2f
xw10p g10p vss cparasitic c=2f
xw10n g10n vss cparasitic c=2f
xw10rp r10p vss cparasitic c=2f
xw10rn r10n vss cparasitic c=2f
xw21p g21p vss cparasitic c=2f
xw21n g21n vss cparasitic c=2f
xw21rp r21p vss cparasitic c=2f
xw21rn r21n vss cparasitic c=2f
xw20p g20p vss cparasitic c=2f
xw20n g20n vss cparasitic c=2f
xw20rp r20p vss cparasitic c=2f
xw20rn r20n vss cparasitic c=2f
xw31p g31p vss cparasitic c=2f
xw31n g31n vss cparasitic c=2f
xw31rp r31p vss cparasitic c=2f
xw31rn r31n vss cparasitic c=2f
xw30p g30p vss cparasitic c=2f
xw30n g30n vss cparasitic c=2f
xw30rp r30p vss cparasitic c=2f
xw30rn r30n vss cparasitic c=2f
* DAC selects and wiring on each decision
cs11 s1_1 0 10f
cs10 s1_0 0 10f
cs21 s2_1 0 10f
cs20 s2_0 0 10f
cs31 s3_1 0 10f
cs30 s3_0 0 10f
* other readers of the references: 0.5 pF of wiring and switch load on each
cl1 vcm 0 0.5p
cl2 vcmi 0 0.5p
cl3 t45 0 0.2p
cl4 t50 0 0.2p
cl5 t55 0 0.3p
cl7 t65 0 0.3p
cl8 t70 0 0.2p
cl9 t75 0 0.2p

* strobes as from the clock generator: cmpb 5 ns high every 10 ns from 1 ns, cmpa from 6 ns
vstr strobe 0 pulse(0 {vdd} 1n 0.15n 0.15n 5n 10n)
vstr2 strobe2 0 pulse(0 {vdd} 6n 0.15n 0.15n 5n 10n)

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
save v(vdd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0)
* largest step 2 ns, as in the other model decks, in place of the 0.1 ns that TSTEP alone sets: sample 1 at typ,
* slow and fast found the same 13 thresholds, at typ in 100 CPU-s against 119
tran 0.1n 915n 0 2n
* decision on level j read at 10 ns (j + 1) + 9 ns, after its strobe has fallen (the SR latch holds)
let half = 0.5*v(vdd)[0]
* comparators 0 to 6 are the flash's, 7 to 12 the stages' (s1_1, s1_0, s2_1, s2_0, s3_1, s3_0)
let k = 0
while k < 13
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
  if k = 7
    let fk = v(s1_1)
  end
  if k = 8
    let fk = v(s1_0)
  end
  if k = 9
    let fk = v(s2_1)
  end
  if k = 10
    let fk = v(s2_0)
  end
  if k = 11
    let fk = v(s3_1)
  end
  if k = 12
    let fk = v(s3_0)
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
  if k < 7
    echo "flash_point $&k $&th $&lows"
  else
    let ts = 0.1 + th*0.05/0.356
    if k % 2 = 0
      let ts = th*0.05/0.356 - 0.1
    end
    echo "stage_point $&k $&ts $&lows"
  end
  let k = k + 1
end
.endc
.end
