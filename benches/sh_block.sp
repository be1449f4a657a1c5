S/H block bench: held values, settling and output CM, with the clock generator, bias, references and MDAC1 as load
.include ../spice/sh.spice
.include ../spice/mdac1.spice
.include ../spice/refgen.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_sh.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include sources.inc

* Trapezoidal integration, in place of the header's gear, as in the converter decks: side by side at typ, 145 to
* 79 s, the deviation 0.0246 and 0.0286 mV
.options method=trap

* One level a cycle from -0.4 V to +0.4 V in 0.1 V steps, each applied at a rising CLK edge and sampled at the
* falling one. CLK is then held low, so the last level stays in hold for 500 ns and gives the settled value.
.param tfirst=1.25u tlow_clock=2.105u tend_low=2.6u
Vinp vinp 0 pwl 0 0.400 {tfirst+100n} 0.400 {tfirst+100.5n} 0.450 {tfirst+200n} 0.450 {tfirst+200.5n} 0.500
+ {tfirst+300n} 0.500 {tfirst+300.5n} 0.550 {tfirst+400n} 0.550 {tfirst+400.5n} 0.600 {tfirst+500n} 0.600
+ {tfirst+500.5n} 0.650 {tfirst+600n} 0.650 {tfirst+600.5n} 0.700 {tfirst+700n} 0.700 {tfirst+700.5n} 0.750
+ {tfirst+800n} 0.750 {tfirst+800.5n} 0.800
Vinn vinn 0 pwl 0 0.800 {tfirst+100n} 0.800 {tfirst+100.5n} 0.750 {tfirst+200n} 0.750 {tfirst+200.5n} 0.700
+ {tfirst+300n} 0.700 {tfirst+300.5n} 0.650 {tfirst+400n} 0.650 {tfirst+400.5n} 0.600 {tfirst+500n} 0.600
+ {tfirst+500.5n} 0.550 {tfirst+600n} 0.550 {tfirst+600.5n} 0.500 {tfirst+700n} 0.500 {tfirst+700.5n} 0.450
+ {tfirst+800n} 0.450 {tfirst+800.5n} 0.400

Xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd 0 clkgen
Xbias ibias pd vbn vbp vdd 0 bias
Xref vref pd pdb init vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd 0 refgen
Xsh pinp pinn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd 0 sh
Xm1 outp outn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd 0 mdac1

.control
save clk pinp pinn outp outn vdd
tran 0.1n 2.6u 0 2n uic
let vin = v(pinp) - v(pinn)
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2

* held value 1 ns before each hold ends (the next rising CLK edge), against the input sampled at the falling one
let lev = vector(9)
let held = vector(9)
let cmerr = vector(9)
let k = 0
while k < 9
  let ts = 1.3u + k*100n
  let th = 1.349u + k*100n
  meas tran vs find vin at=$&ts
  meas tran hv find vout at=$&th
  meas tran hc find vocm at=$&th
  let lev[k] = vs
  let held[k] = hv
  let cmerr[k] = hc - 0.6
  let k = k + 1
end
let mx = mean(lev)
let my = mean(held)
let slope = (mean(lev*held) - mx*my)/(mean(lev*lev) - mx*mx)
let icpt = my - slope*mx
let dev = held - (slope*lev + icpt)
let sh_dev_mv = 1000*vecmax(abs(dev))
let sh_gain = slope
let sh_offset_mv = 1000*icpt
let cm_err_mv = 1000*vecmax(abs(cmerr))

* settling: the last level 1 ns before its hold would have ended, against the same hold 400 ns later
meas tran vend find vout at=2.149u
meas tran vfin find vout at=2.549u
let settle_err_pct = 100*abs(vend - vfin)/0.8
let settle_err_mv = 1000*abs(vend - vfin)
print sh_dev_mv sh_gain sh_offset_mv cm_err_mv settle_err_pct settle_err_mv
.endc
.end
