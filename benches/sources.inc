* Bench sources: supply, reference, bias current, clock, power-down and the column input network
.param vdd=1.2 period=100n trelease=150n tstop_clock=1 tstart_clock=2 tlow_clock=1 tend_low=2 tpd_again=1
+ trelease2=2

* supply from zero over 50 ns, so every node starts discharged (a 10 ns ramp stopped ngspice at slow)
Vdd vdd 0 pwl 0 0 50n {vdd}

* 0.4 V reference through the bench's 1 kOhm
Vref vrefsrc 0 0.4
Rref vrefsrc vref 1k

* 1 uA into the bias pin from VDD, 10 MOhm beside the source
Ibias vdd ibias 1u
Rbias vdd ibias 10meg

* clock with 0.5 ns edges through 50 Ohm; it can be held high from tstop_clock to tstart_clock, and low from
* tlow_clock to tend_low
Vclk clkrun 0 pulse 0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period}
Vclkhold clkhold 0 pwl 0 0 {tstop_clock} 0 {tstop_clock+0.5n} {vdd} {tstart_clock} {vdd} {tstart_clock+0.5n} 0
Vclklow clkgate 0 pwl 0 {vdd} {tlow_clock} {vdd} {tlow_clock+0.5n} 0 {tend_low} 0 {tend_low+0.5n} {vdd}
Bclk clksrc 0 v = min(max(v(clkrun), v(clkhold)), v(clkgate))
Rclk clksrc clk 50

* power-down released at trelease, entered again at tpd_again and released again at trelease2
Vpd pdsrc 0 pwl 0 0 10n {vdd} {trelease} {vdd} {trelease+0.5n} 0 {tpd_again} 0 {tpd_again+0.5n} {vdd}
+ {trelease2} {vdd} {trelease2+0.5n} 0
Rpd pdsrc pd 50

* column source: 1 kOhm and 1 pF per side
Rinp vinp pinp 1k
Rinn vinn pinn 1k
Cinp pinp 0 1p
Cinn pinn 0 1p
