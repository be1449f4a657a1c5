safpipe6 power: mean power at 10 MS/s converting a full-scale sine, over 1 us after 1 us
.include fixture.inc

.param amplitude=0.39 ftone={61/128/period}
Vinp vinp 0 sin(0.6 {amplitude/2} {ftone} 0 0 0)
Vinn vinn 0 sin(0.6 {-amplitude/2} {ftone} 0 0 0)

.control
save vdd vref i(vdd) i(vref)
tran 0.1n 2.1u 0 2n uic
* VDD feeds the bias source and its 10 MOhm too
meas tran vdd_avg avg v(vdd) from=1u to=2u
meas tran idd_avg avg i(vdd) from=1u to=2u
meas tran iref_avg avg i(vref) from=1u to=2u
let power_mw = 1e3 * (-vdd_avg * idd_avg - 0.4 * iref_avg)
let idd_ma = -1e3 * idd_avg
print power_mw idd_ma
.endc
.end
