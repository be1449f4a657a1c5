safpipe6 wakeup: from all-zero with +0.27 V in, then after a 1 us power-down with -0.33 V in
.include fixture.inc

* The supply starts at zero, so every node is discharged at the first release. That release comes 2 ns after a
* rising CLK edge, the synchroniser's worst phase: it waits a whole cycle more than a release just before an
* edge. PD rises again at 1.95 us; in power-down the references are clamped to VSS and init ties the OTA
* outputs, summing nodes and CMFB caps to the discharged VCM. PD falls again at 2.948 us, 2 ns before an edge,
* with the input at -0.33 V. The logic is co-simulated once, so both wake-ups share one transient.
.param trelease=152n tpd_again=1.95u trelease2=2.948u
Vinp vinp 0 pwl 0 0.735 2.2u 0.735 2.21u 0.435
Vinn vinn 0 pwl 0 0.465 2.2u 0.465 2.21u 0.765

.control
save clk d5 d4 d3 d2 d1 d0 valid vdd xdut.init xdut.shp xdut.shn xdut.r1p xdut.r1n xdut.r2p xdut.r2n
+ xdut.r3p xdut.r3n
tran 0.1n 4.8u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk valid d5 d4 d3 d2 d1 d0
echo vdd $&vdd_level > wakeup_zero.par
echo release 1.52e-7 >> wakeup_zero.par
echo end 1.95e-6 >> wakeup_zero.par
echo settle 2e-8 >> wakeup_zero.par
echo vin 0.27 >> wakeup_zero.par
echo vdd $&vdd_level > wakeup_short.par
echo release 2.948e-6 >> wakeup_short.par
echo settle 2e-8 >> wakeup_short.par
echo vin -0.33 >> wakeup_short.par

* output common mode of each amplifier over the cycle after init ends (first wake-up)
meas tran tinit when v(xdut.init)=0.6 fall=1
let tcm0 = tinit
let tcm1 = tinit + 100n
let ocm_sh = (v(xdut.shp) + v(xdut.shn))/2
meas tran cm_sh avg ocm_sh from=$&tcm0 to=$&tcm1
let ocm_m1 = (v(xdut.r1p) + v(xdut.r1n))/2
meas tran cm_m1 avg ocm_m1 from=$&tcm0 to=$&tcm1
let ocm_m2 = (v(xdut.r2p) + v(xdut.r2n))/2
meas tran cm_m2 avg ocm_m2 from=$&tcm0 to=$&tcm1
let ocm_m3 = (v(xdut.r3p) + v(xdut.r3n))/2
meas tran cm_m3 avg ocm_m3 from=$&tcm0 to=$&tcm1
let cm_error_sh_mv = 1000*(cm_sh - 0.6)
let cm_error_mdac1_mv = 1000*(cm_m1 - 0.6)
let cm_error_mdac2_mv = 1000*(cm_m2 - 0.6)
let cm_error_mdac3_mv = 1000*(cm_m3 - 0.6)
print cm_error_sh_mv cm_error_mdac1_mv cm_error_mdac2_mv cm_error_mdac3_mv
.endc
.end
