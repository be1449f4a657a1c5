* safpipe6: 6-bit 10 MS/s pipelined ADC macro (analog part)
* Raw decisions leave per stage as thermometer pairs (s*_1 above +Vref/4, s*_0 above -Vref/4) and the
* flash as f0..f6. CKO, the correction logic's clock, has its own buffer in clkgen and follows p1's rise.
.subckt safpipe6 vdd vss vinp vinn vref ibias clk pd s1_1 s1_0 s2_1 s2_0 s3_1 s3_0
+ f0 f1 f2 f3 f4 f5 f6 cko run

* Comparators strobe on the early phases; the late phases, which hold the stage they read in amplify, fall
* after the decision. The MDACs' CMFBs refresh on the early (unextended) amplify phase, pae.
Xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd vss clkgen
Xbias ibias pd vbn vbp vdd vss bias
Xref vref pd pdb init vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd vss refgen

* S/H samples in p1 and holds in p2
Xsh vinp vinn shp shn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd vss sh

* stage 1 samples in p2; stage 2 in p1; stage 3 in p2; the flash strobes at the end of p1
Xm1 shp shn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd vss mdac1
Xm2 r1p r1n r2p r2n p1 p1b p1e p1eb p2 p2b p2e p2eb cmpb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s2_1 s2_0 vdd vss mdac23
Xm3 r2p r2n r3p r3n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s3_1 s3_0 vdd vss mdac23
Xfl r3p r3n t45 t50 t55 t60 t65 t70 t75 cmpb f0 f1 f2 f3 f4 f5 f6 vdd vss flash
.ends safpipe6
