* safpipe6 bench fixture: the bench sources, the macro and its correction logic
.include ../spice/safpipe6.spice
.include ../spice/sh.spice
.include ../spice/mdac1.spice
.include ../spice/mdac23.spice
.include ../spice/flash.spice
.include ../spice/refgen.spice

.include sources.inc

* Trapezoidal integration in the converter decks, in place of the header's gear: side by side on the offset deck
* (typ, no mismatch, one thread each, same load) 410 to 242 CPU-s, the same codes and offset, held S/H values
* within 2 uV and MDAC1, MDAC2 and MDAC3 residues within 14, 47 and 267 uV, that is within 33 uV at the input;
* offset samples 1 and 2 at each corner all ran through. TRTOL 20 with gear was as fast but stopped two of four
* check runs with "timestep too small".
.options method=trap
* 1 TOhm from every node to ground, the remedy that let the model's MDAC deck, fed by the same references, run
* past 303 ns. A trapezoidal run that stops with "timestep too small" runs again (benches/spice.sh).
.options rshunt=1e12

Xdut vdd 0 pinp pinn vref ibias clk pd s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f0 f1 f2 f3 f4 f5 f6 cko run safpipe6

* the logic's input pins and wiring: 6 fF on each raw decision and on RUN, and a clock tree of 40 registers
* (about 120 fF) on CKO
Xls1_1 s1_1 0 cparasitic c=6f
Xls1_0 s1_0 0 cparasitic c=6f
Xls2_1 s2_1 0 cparasitic c=6f
Xls2_0 s2_0 0 cparasitic c=6f
Xls3_1 s3_1 0 cparasitic c=6f
Xls3_0 s3_0 0 cparasitic c=6f
Xlf0 f0 0 cparasitic c=6f
Xlf1 f1 0 cparasitic c=6f
Xlf2 f2 0 cparasitic c=6f
Xlf3 f3 0 cparasitic c=6f
Xlf4 f4 0 cparasitic c=6f
Xlf5 f5 0 cparasitic c=6f
Xlf6 f6 0 cparasitic c=6f
Xlrun run 0 cparasitic c=6f
Xlcko cko 0 cparasitic c=120f

* correction logic in Icarus, one input and one output vector
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/correct_cosim.vvp"]
* One threshold, no unknown band: an edge through an unknown state is two posedges to the logic.
.model todigital adc_bridge in_low=0.6 in_high=0.6
.model toanalog dac_bridge out_low=0 out_high=1.2
Ain [cko pd run f6 f5 f4 f3 f2 f1 f0 s3_1 s3_0 s2_1 s2_0 s1_1 s1_0]
+ [dcko dpd drun df6 df5 df4 df3 df2 df1 df0 ds3_1 ds3_0 ds2_1 ds2_0 ds1_1 ds1_0] todigital
Alogic [dcko dpd drun df6 df5 df4 df3 df2 df1 df0 ds3_1 ds3_0 ds2_1 ds2_0 ds1_1 ds1_0]
+ [dd5 dd4 dd3 dd2 dd1 dd0 dvalid] cosim
Aout [dd5 dd4 dd3 dd2 dd1 dd0 dvalid] [d5 d4 d3 d2 d1 d0 valid] toanalog
