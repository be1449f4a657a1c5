safpipe6 wakeup_stopped: wake-ups with CLK stopped in power-down, high (p1) and then low (p2)
.include fixture.inc

* From all-zero with CLK held high (p1) until 2 ns after the release, +0.27 V in. PD rises again at 1.95 us and
* CLK is held low (p2) from 2.02 us until the second release at 2.95 us, -0.33 V in. A wake-up from a stopped
* clock must not leave any amplifier stuck in the phase it stopped in.
.param trelease=150n tstop_clock=1n tstart_clock=152n tpd_again=1.95u tlow_clock=2.02u tend_low=2.952u
+ trelease2=2.95u
Vinp vinp 0 pwl 0 0.735 2.2u 0.735 2.21u 0.435
Vinn vinn 0 pwl 0 0.465 2.2u 0.465 2.21u 0.765

.control
save clk d5 d4 d3 d2 d1 d0 valid vdd
tran 0.1n 4.8u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata wakeup_stopped.txt clk valid d5 d4 d3 d2 d1 d0
echo vdd $&vdd_level > wakeup_stopped_p1.par
echo release 1.5e-7 >> wakeup_stopped_p1.par
echo end 1.95e-6 >> wakeup_stopped_p1.par
echo settle 2e-8 >> wakeup_stopped_p1.par
echo vin 0.27 >> wakeup_stopped_p1.par
echo vdd $&vdd_level > wakeup_stopped_p2.par
echo release 2.95e-6 >> wakeup_stopped_p2.par
echo settle 2e-8 >> wakeup_stopped_p2.par
echo vin -0.33 >> wakeup_stopped_p2.par
.endc
.end
