safpipe6 sine: 128 samples of a coherent 61-cycle tone (4.77 MHz) at -0.2 dBFS
.include fixture.inc

.param tfirst=1.2u amplitude=0.39 ftone={61/128/period}
Vinp vinp 0 sin(0.6 {amplitude/2} {ftone} {tfirst} 0 0)
Vinn vinn 0 sin(0.6 {-amplitude/2} {ftone} {tfirst} 0 0)

.control
save clk vinp vinn pinp pinn d5 d4 d3 d2 d1 d0 vdd
tran 0.1n 14.4u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata sine.txt clk vinp vinn pinp pinn d5 d4 d3 d2 d1 d0
echo vdd $&vdd_level > sine.par
echo first 1.2e-6 >> sine.par
echo count 128 >> sine.par
echo cycles 61 >> sine.par
* the column's network in sources.inc, for the charge drawn at each sample
echo rsource 1e3 >> sine.par
echo csource 1e-12 >> sine.par
.endc
.end
