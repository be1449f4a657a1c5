safpipe6 offset: 40 samples across +-1 LSB around mid-scale
.include fixture.inc

.param tfirst=1.0u xstart=-0.0125 span=0.025
Vinp vinp 0 pwl 0 {0.6+xstart/2} {tfirst} {0.6+xstart/2} {tfirst+3.9u} {0.6+(xstart+span)/2}
Vinn vinn 0 pwl 0 {0.6-xstart/2} {tfirst} {0.6-xstart/2} {tfirst+3.9u} {0.6-(xstart+span)/2}

* The run stops once D has reached 32 at a read instant: the figure is the first step from below 32, and what
* comes after it would not change it. Sample k is read three falling edges after it is taken, so reads start at
* 1.3 us; D's MSB high for 90 ns (it changes only at rising edges, so one whole period) stops the run after
* the read that saw it.
Bstop stopflag 0 v = (time > 1.25u) ? v(d5) : 0
Rstop stopflag stopdelay 130k
Cstop stopdelay 0 1p

.control
save clk vinp vinn d5 d4 d3 d2 d1 d0 vdd stopdelay
stop when v(stopdelay) > 0.6
tran 0.1n 5.5u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata offset.txt clk vinp vinn d5 d4 d3 d2 d1 d0
echo vdd $&vdd_level > offset.par
echo first 1.0e-6 >> offset.par
echo count 40 >> offset.par
.endc
.end
