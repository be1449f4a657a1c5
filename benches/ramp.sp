safpipe6 ramp: 128 samples across full scale, 0.5 LSB a step
.include fixture.inc

* ramp starts a quarter LSB above -FS so the levels straddle the code edges
.param tfirst=1.2u xstart=-0.396875 span=0.8
Vinp vinp 0 pwl 0 {0.6+xstart/2} {tfirst} {0.6+xstart/2} {tfirst+12.8u} {0.6+(xstart+span)/2}
Vinn vinn 0 pwl 0 {0.6-xstart/2} {tfirst} {0.6-xstart/2} {tfirst+12.8u} {0.6-(xstart+span)/2}

.control
save clk vinp vinn d5 d4 d3 d2 d1 d0 vdd xdut.vrefp xdut.vrefn s1_1 s1_0 s2_1 s2_0 s3_1 s3_0
save xdut.vcm xdut.shp xdut.shn xdut.r1p xdut.r1n xdut.r2p xdut.r2n
* the flash's input and decisions at its strobe, for the fine output (side file ramp_fine.txt)
save xdut.cmpb xdut.r3p xdut.r3n f0 f1 f2 f3 f4 f5 f6
tran 0.1n 14.4u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt clk vinp vinn d5 d4 d3 d2 d1 d0
wrdata ramp_fine.txt clk xdut.cmpb xdut.r3p xdut.r3n f0 f1 f2 f3 f4 f5 f6
echo vdd $&vdd_level > ramp.par
echo first 1.2e-6 >> ramp.par
echo count 128 >> ramp.par

* VREFP - VREFN at the end of amplify phases, 1 ns before a CLK edge every 400 ns of the ramp: MDAC1 and MDAC3
* amplify while CLK is high, MDAC2 while it is low
let vdiff = v(xdut.vrefp) - v(xdut.vrefn)
let ends = vector(32)
let k = 0
while k < 32
  let tk = 1.2u + 4*k*100n + 99n*(k % 2) + 49n*(1 - k % 2)
  meas tran vk find vdiff at=$&tk
  let ends[k] = vk
  let k = k + 1
end
let vref_diff_mv = 1000*mean(ends)
let vref_spread_mv = 1000*(vecmax(ends) - vecmin(ends))
print vref_diff_mv vref_spread_mv

* each stage comparator must take both states over the ramp: the swing of its held decision, in V
foreach bit s1_1 s1_0 s2_1 s2_0 s3_1 s3_0
  meas tran hi max v($bit) from=1.2u to=14.4u
  meas tran lo min v($bit) from=1.2u to=14.4u
  let swing_$bit = hi - lo
end
print swing_s1_1 swing_s1_0 swing_s2_1 swing_s2_0 swing_s3_1 swing_s3_0
* output common mode of each amplifier against the converter's own VCM, 1 ns before the CLK edge that ends its
* amplify phase, every 200 ns of the ramp: the S/H holds and MDAC2 amplifies while CLK is low, MDAC1 and MDAC3
* amplify while it is high. In mV: the mean over the ramp and the largest distance from VCM
let cm_sh = (v(xdut.shp) + v(xdut.shn))/2 - v(xdut.vcm)
let cm_m1 = (v(xdut.r1p) + v(xdut.r1n))/2 - v(xdut.vcm)
let cm_m2 = (v(xdut.r2p) + v(xdut.r2n))/2 - v(xdut.vcm)
let cm_m3 = (v(xdut.r3p) + v(xdut.r3n))/2 - v(xdut.vcm)
let ends_at = vector(4)
let ends_at[0] = 49n
let ends_at[1] = 99n
let ends_at[2] = 49n
let ends_at[3] = 99n
let worst = vector(4)
let j = 0
foreach amp sh m1 m2 m3
  let ends = vector(64)
  let k = 0
  while k < 64
    let tk = 1.2u + k*200n + ends_at[j]
    meas tran ck find cm_$amp at=$&tk
    let ends[k] = ck
    let k = k + 1
  end
  let cm_{$amp}_mv = 1000*mean(ends)
  let cm_{$amp}_max_mv = 1000*vecmax(abs(ends))
  let worst[j] = 1000*vecmax(abs(ends))
  let j = j + 1
end
let cm_error_mv = vecmax(worst)
print cm_sh_mv cm_m1_mv cm_m2_mv cm_m3_mv
print cm_sh_max_mv cm_m1_max_mv cm_m2_max_mv cm_m3_max_mv cm_error_mv
.endc
.end
