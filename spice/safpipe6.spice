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
* estimated wire loads, 0.15 fF/um (Metal2/3 over substrate, a track each side). Floorplan, from the area
* budgets: the signal path in a row 200 um high, S/H 125 um, MDAC1 200, MDAC2 125, MDAC3 125, flash 75 (650 um);
* a 15 um channel for the top-level lines; beside it a row 80 um high: references and bias from 0 to 375 um,
* clock generator to 500, correction logic to 650 (beside MDAC3 and the flash); 650 x 295 um, 0.19 mm2 (the
* budgets alone add up to 0.182, over the macro's 0.18).
* Each block loads what runs inside it, the clock generator also its lines to the stages (its bench needs
* them: phases and init ~500 um, cmpa ~330, cmpb ~270, run, cko and pdb ~100); these are the other lines
* between the blocks. Supplies carry none.
* stage links, abutting blocks, port to port: ~30 um
Xwshp shp vss cparasitic c=4.5f
Xwshn shn vss cparasitic c=4.5f
Xwr1p r1p vss cparasitic c=4.5f
Xwr1n r1n vss cparasitic c=4.5f
Xwr2p r2p vss cparasitic c=4.5f
Xwr2n r2n vss cparasitic c=4.5f
Xwr3p r3p vss cparasitic c=4.5f
Xwr3n r3n vss cparasitic c=4.5f
* VREFP, VREFN and VCMI to the DACs and top plates of MDAC1 to MDAC3: ~330 um; VCM to all four stages ~500 um
Xwvrp vrefp vss cparasitic c=49.5f
Xwvrn vrefn vss cparasitic c=49.5f
Xwvci vcmi vss cparasitic c=49.5f
Xwvcm vcm vss cparasitic c=75f
* taps to the flash: ~300 um; t55 and t65 also to the stage comparators of MDAC1 to MDAC3: ~430 um
Xwt45 t45 vss cparasitic c=45f
Xwt50 t50 vss cparasitic c=45f
Xwt55 t55 vss cparasitic c=64.5f
Xwt60 t60 vss cparasitic c=45f
Xwt65 t65 vss cparasitic c=64.5f
Xwt70 t70 vss cparasitic c=45f
Xwt75 t75 vss cparasitic c=45f
* bias to the four stages and the references: ~500 um
Xwvbn vbn vss cparasitic c=75f
Xwvbp vbp vss cparasitic c=75f
* PD from its pin to the clock generator, bias and references: ~300 um; CLK to the clock generator ~50 um
Xwpd pd vss cparasitic c=45f
Xwclk clk vss cparasitic c=7.5f
* VREF and IBIAS to the references and bias: ~100 um; inputs to the S/H at the row's end: ~30 um
Xwvr vref vss cparasitic c=15f
Xwib ibias vss cparasitic c=15f
Xwvip vinp vss cparasitic c=4.5f
Xwvin vinn vss cparasitic c=4.5f
* decisions to the correction logic: MDAC1 ~350 um, MDAC2 ~200 um, MDAC3 and the flash ~100 um
Xws11 s1_1 vss cparasitic c=52.5f
Xws10 s1_0 vss cparasitic c=52.5f
Xws21 s2_1 vss cparasitic c=30f
Xws20 s2_0 vss cparasitic c=30f
Xws31 s3_1 vss cparasitic c=15f
Xws30 s3_0 vss cparasitic c=15f
Xwf0 f0 vss cparasitic c=15f
Xwf1 f1 vss cparasitic c=15f
Xwf2 f2 vss cparasitic c=15f
Xwf3 f3 vss cparasitic c=15f
Xwf4 f4 vss cparasitic c=15f
Xwf5 f5 vss cparasitic c=15f
Xwf6 f6 vss cparasitic c=15f
.ends safpipe6
