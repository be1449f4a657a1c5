safpipe6 sh_linearity: S/H held value at 33 levels across full scale, loaded by MDAC1 and its comparators
.include ../spice/sh.spice
.include ../spice/mdac1.spice
.include ../spice/refgen.spice

.include sources.inc

.param tfirst=1.2u xstart=-0.4 span=0.8

* a level every 25 mV at the sampling edges
Vinp vinp 0 pwl 0 {0.6+xstart/2} {tfirst} {0.6+xstart/2} {tfirst+3.2u} {0.6+(xstart+span)/2}
Vinn vinn 0 pwl 0 {0.6-xstart/2} {tfirst} {0.6-xstart/2} {tfirst+3.2u} {0.6-(xstart+span)/2}

Xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd 0 clkgen
Xbias ibias pd vbn vbp vdd 0 bias
Xref vref pd pdb init vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd 0 refgen
Xsh pinp pinn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd 0 sh
Xm1 outp outn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd 0 mdac1

.control
save clk vinp vinn outp outn vdd
tran 0.1n 4.5u 0 2n uic
meas tran vdd_level find v(vdd) at=1u
set wr_singlescale
set wr_vecnames
wrdata sh_linearity.txt clk vinp vinn outp outn
echo vdd $&vdd_level > sh_linearity.par
echo first 1.2e-6 >> sh_linearity.par
echo count 33 >> sh_linearity.par
echo hold 4.5e-8 >> sh_linearity.par
.endc
.end
