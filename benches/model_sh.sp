Model parameters of the S/H and MDAC1: held values and residues, with the clock generator, bias and references
.include ../spice/sh.spice
.include ../spice/mdac1.spice
.include ../spice/refgen.spice
.include ../spice/mdac23.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_sh.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include sources.inc

* One level a cycle from -0.4 V to +0.4 V in 0.1 V steps, each applied at a rising CLK edge, sampled at the
* falling one and amplified by MDAC1 while CLK is high after it
.param tfirst=1.05u
Vinp vinp 0 pwl 0 0.400 {tfirst+100n} 0.400 {tfirst+100.5n} 0.450 {tfirst+200n} 0.450 {tfirst+200.5n} 0.500
+ {tfirst+300n} 0.500 {tfirst+300.5n} 0.550 {tfirst+400n} 0.550 {tfirst+400.5n} 0.600 {tfirst+500n} 0.600
+ {tfirst+500.5n} 0.650 {tfirst+600n} 0.650 {tfirst+600.5n} 0.700 {tfirst+700n} 0.700 {tfirst+700.5n} 0.750
+ {tfirst+800n} 0.750 {tfirst+800.5n} 0.800
Vinn vinn 0 pwl 0 0.800 {tfirst+100n} 0.800 {tfirst+100.5n} 0.750 {tfirst+200n} 0.750 {tfirst+200.5n} 0.700
+ {tfirst+300n} 0.700 {tfirst+300.5n} 0.650 {tfirst+400n} 0.650 {tfirst+400.5n} 0.600 {tfirst+500n} 0.600
+ {tfirst+500.5n} 0.550 {tfirst+600n} 0.550 {tfirst+600.5n} 0.500 {tfirst+700n} 0.500 {tfirst+700.5n} 0.450
+ {tfirst+800n} 0.450 {tfirst+800.5n} 0.400

* CLK stays high 100 ns more after MDAC1 has amplified the last level for a window, so that it settles
.param tstop_clock=1.99u tstart_clock=2.1u

Xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd 0 clkgen
Xbias ibias pd vbn vbp vdd 0 bias
Xref vref pd pdb init vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd 0 refgen
Xsh pinp pinn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd 0 sh
Xm1 outp outn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd 0 mdac1
* MDAC2 as MDAC1's load: with only its capacitors MDAC1's fitted Cs/Cf moved by 0.35 %
Xm2 r1p r1n r2p r2n p1 p1b p1e p1eb p2 p2b p2e p2eb cmpb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s2_1 s2_0 vdd 0 mdac23

* Trapezoidal integration, in place of the header's gear, as in the converter decks: side by side on samples 1 to 3
* at typ and slow, 1.9 times less CPU (about 150 to 80 s), held values within 0.11 mV and MDAC1 residues within
* 0.31 mV of gear's; a run that stops with "timestep too small" runs again (benches/spice.sh)
.options method=trap

.control
save clk pinp pinn outp outn r1p r1n s1_1 s1_0 p1e vrefp vrefn t55 t65 vdd
tran 0.1n 2.1u 0 2n uic
let vin = v(pinp) - v(pinn)
let vout = v(outp) - v(outn)
let vres = v(r1p) - v(r1n)
let dec = (v(s1_1) gt 0.6) + (v(s1_0) gt 0.6) - 1
let vref = v(vrefp) - v(vrefn)
let vth = v(t65) - v(t55)

* input at the falling CLK edge; held value 1 ns before the next rising one; residue and decision 0.5 ns
* before MDAC1's early amplify phase ends, when MDAC2's sampling switches open. The first level's times repeat
* every 100 ns, also where the clock is held.
meas tran tpe when v(p1e)=0.6 fall=1 from=1.149u
let k = 0
while k < 9
  let ts = 1.1u + k*100n
  let th = 1.149u + k*100n
  let tr = tpe - 0.5n + k*100n
  meas tran vs find vin at=$&ts
  meas tran hv find vout at=$&th
  meas tran rv find vres at=$&tr
  meas tran dv find dec at=$&tr
  meas tran rf find vref at=$&tr
  meas tran tf find vth at=$&tr
  echo "sh_point $&vs $&hv $&rv $&dv $&rf $&tf"
  let k = k + 1
end
* the last level's residue once settled, at the end of the held phase
meas tran rs find vres at=2.099u
echo "sh_settled $&rs"
.endc
.end
