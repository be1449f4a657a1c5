Model parameters of MDAC2 and MDAC3: residues of each at its window, MDAC3 on MDAC2, the flash as MDAC3's load
.include ../spice/refgen.spice
.include ../spice/mdac23.spice
.include ../spice/flash.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/strongarm_mid.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include sources.inc

* One level a cycle into MDAC2, each applied at a rising CLK edge and sampled at the falling one. The levels
* keep 30 mV from MDAC2's thresholds and 40 mV from MDAC3's, and give each stage all three DAC states; the last
* leaves MDAC2 a 0.35 V and MDAC3 a 0.3 V residue for the settled reads.
.param tfirst=1.05u
Vinp vsp 0 pwl 0 0.435 {tfirst+100n} 0.435 {tfirst+100.5n} 0.490 {tfirst+200n} 0.490 {tfirst+200.5n} 0.535
+ {tfirst+300n} 0.535 {tfirst+300.5n} 0.590 {tfirst+400n} 0.590 {tfirst+400.5n} 0.615 {tfirst+500n} 0.615
+ {tfirst+500.5n} 0.665 {tfirst+600n} 0.665 {tfirst+600.5n} 0.710 {tfirst+700n} 0.710 {tfirst+700.5n} 0.765
+ {tfirst+800n} 0.765 {tfirst+800.5n} 0.7875
Vinn vsn 0 pwl 0 0.765 {tfirst+100n} 0.765 {tfirst+100.5n} 0.710 {tfirst+200n} 0.710 {tfirst+200.5n} 0.665
+ {tfirst+300n} 0.665 {tfirst+300.5n} 0.610 {tfirst+400n} 0.610 {tfirst+400.5n} 0.585 {tfirst+500n} 0.585
+ {tfirst+500.5n} 0.535 {tfirst+600n} 0.535 {tfirst+600.5n} 0.490 {tfirst+700n} 0.490 {tfirst+700.5n} 0.435
+ {tfirst+800n} 0.435 {tfirst+800.5n} 0.4125
* MDAC1's output in place of the source: its amplifier in closed loop, ~200 Ohm
Rsp vsp r1p 200
Rsn vsn r1n 200

* After the last level is sampled CLK stays low 100 ns more (MDAC2 amplifies it to its settled value), then, once
* MDAC3 has amplified it for a window, high 100 ns more (MDAC3 settles)
.param tlow_clock=1.949u tend_low=2.0u tstop_clock=2.09u tstart_clock=2.2u

Xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd 0 clkgen
Xbias ibias pd vbn vbp vdd 0 bias
Xref vref pd pdb init vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd 0 refgen
Xm2 r1p r1n r2p r2n p1 p1b p1e p1eb p2 p2b p2e p2eb cmpb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s2_1 s2_0 vdd 0 mdac23
Xm3 r2p r2n r3p r3n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s3_1 s3_0 vdd 0 mdac23
Xfl r3p r3n t45 t50 t55 t60 t65 t70 t75 cmpb f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

* trapezoidal integration, as in the S/H and MDAC1 deck; rshunt (1 TOhm on every node) as in the flash deck:
* without it slow sample 2 stopped with "timestep too small" on vref at 303 ns, the matrix singular at t65; a run
* that still stops with "timestep too small" runs again (benches/spice.sh)
.options method=trap rshunt=1e12

.control
save r1p r1n r2p r2n r3p r3n s2_1 s2_0 s3_1 s3_0 p1e p2e vrefp vrefn
tran 0.1n 2.2u 0 2n uic
let vin = v(r1p) - v(r1n)
let vr2 = v(r2p) - v(r2n)
let vr3 = v(r3p) - v(r3n)
let dec2 = (v(s2_1) gt 0.6) + (v(s2_0) gt 0.6) - 1
let dec3 = (v(s3_1) gt 0.6) + (v(s3_0) gt 0.6) - 1
let vref = v(vrefp) - v(vrefn)

* level k is sampled at the falling CLK edge at 1.1 us + k 100 ns: its input 0.5 ns before MDAC2's early sampling
* phase ends; MDAC2's residue and decision 0.5 ns before its early amplify phase ends, when MDAC3's sampling
* switches open, which is also MDAC3's input; MDAC3's 0.5 ns before its early amplify phase ends 50 ns later. The
* times of the first level repeat every 100 ns, and MDAC3's come 100 ns later for the last level (the held low).
meas tran tpe when v(p1e)=0.6 fall=1 from=1.09u
let tx = tpe - 0.5n
meas tran tpa when v(p2e)=0.6 fall=1 from=1.14u
let t2 = tpa - 0.5n
meas tran tpb when v(p1e)=0.6 fall=1 from=1.19u
let t3 = tpb - 0.5n
let k = 0
while k < 9
  let txk = tx + k*100n
  let t2k = t2 + k*100n
  let t3k = t3 + k*100n + 100n*(k gt 7)
  let tik = t2 + k*100n + 100n*(k gt 7)
  meas tran xv find vin at=$&txk
  meas tran r2v find vr2 at=$&t2k
  meas tran d2v find dec2 at=$&t2k
  meas tran f2v find vref at=$&t2k
  meas tran x3v find vr2 at=$&tik
  meas tran r3v find vr3 at=$&t3k
  meas tran d3v find dec3 at=$&t3k
  meas tran f3v find vref at=$&t3k
  echo "mdac_point $&xv $&r2v $&d2v $&f2v $&x3v $&r3v $&d3v $&f3v"
  let k = k + 1
end
* the last level's residues once settled, at the ends of the held phases
meas tran r2s find vr2 at=2.049u
meas tran r3s find vr3 at=2.199u
echo "mdac_settled $&r2s $&r3s"
.endc
.end
