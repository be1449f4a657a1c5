safpipe6 pd: supply current in power-down, first with CLK stopped high before PD rises, then with CLK running
.include fixture.inc

* converting from 150 ns; CLK held high from 1.525 us; PD rises at 1.8 us; CLK runs again from 3.825 us
.param tstop_clock=1.525u tstart_clock=3.825u tpd_again=1.8u
Vinp vinp 0 0.65
Vinn vinn 0 0.55

.control
save vdd vref i(vdd) i(vref)
tran 0.1n 5.9u 0 5n uic
meas tran idd_stopped avg i(vdd) from=2.8u to=3.8u
meas tran iref_stopped avg i(vref) from=2.8u to=3.8u
meas tran idd_running avg i(vdd) from=4.8u to=5.8u
meas tran iref_running avg i(vref) from=4.8u to=5.8u
let pd_current_ua = 1e6 * (abs(idd_stopped) + abs(iref_stopped))
print pd_current_ua
let pd_current_ua = 1e6 * (abs(idd_running) + abs(iref_running))
print pd_current_ua
.endc
.end
