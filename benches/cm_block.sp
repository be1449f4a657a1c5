S/H and MDAC1 output common mode against VCM at the end of amplify, with clock generator, bias, references and MDAC2's sampling network as load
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

* One level a cycle across full scale, -0.4 V to +0.4 V in 0.1 V steps, from 1.25 us: the S/H holds while CLK
* is low and MDAC1 amplifies while it is high, so each amplifier's common mode is read 1 ns before the CLK edge
* that ends its amplify phase, as the ramp bench reads it.
.param tfirst=1.25u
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
Xsh pinp pinn shp shn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd 0 sh
Xm1 shp shn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd 0 mdac1

* load: MDAC2 samples the residue in p1 on 2 x 100 fF Cs and 2 x 100 fF Cf a side, top plates to VCMI on p1e,
* bottom plates parked at VCM in p2; two comparators read it through 20 kOhm
xl2sp r1p l2sp p1 p1b vdd 0 tgate
xl2fp r1p l2fp p1 p1b vdd 0 tgate
xl2tp l2tp vcmi p1e p1eb vdd 0 tgate
xl2gp l2tp vcmi p2 p2b vdd 0 tgate
xl2rsp l2sp vcm p2 p2b vdd 0 tgate
xl2rfp l2fp vcm p2 p2b vdd 0 tgate
xl2cs1p l2tp l2sp cap_cmim w=8.1u l=8.1u
xl2cs2p l2tp l2sp cap_cmim w=8.1u l=8.1u
xl2cf1p l2tp l2fp cap_cmim w=8.1u l=8.1u
xl2cf2p l2tp l2fp cap_cmim w=8.1u l=8.1u
xl2sn r1n l2sn p1 p1b vdd 0 tgate
xl2fn r1n l2fn p1 p1b vdd 0 tgate
xl2tn l2tn vcmi p1e p1eb vdd 0 tgate
xl2gn l2tn vcmi p2 p2b vdd 0 tgate
xl2rsn l2sn vcm p2 p2b vdd 0 tgate
xl2rfn l2fn vcm p2 p2b vdd 0 tgate
xl2cs1n l2tn l2sn cap_cmim w=8.1u l=8.1u
xl2cs2n l2tn l2sn cap_cmim w=8.1u l=8.1u
xl2cf1n l2tn l2fn cap_cmim w=8.1u l=8.1u
xl2cf2n l2tn l2fn cap_cmim w=8.1u l=8.1u
xl2cup l2gup l2gun l2rup l2run cmpb l2u l2ub vdd 0 strongarm
xl2rgup r1p l2gup 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rgun r1n l2gun 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrup t65 l2rup 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrun t55 l2run 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2clo l2glp l2gln l2rlp l2rln cmpb l2l l2lb vdd 0 strongarm
xl2rglp r1p l2glp 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rgln r1n l2gln 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrlp t55 l2rlp 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrln t65 l2rln 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
* wires between the stages
xwsp shp 0 cparasitic c=10f
xwsn shn 0 cparasitic c=10f
xl2wp r1p 0 cparasitic c=10f
xl2wn r1n 0 cparasitic c=10f

.control
save shp shn r1p r1n vcm
tran 0.1n 2.2u 0 2n uic
let cm_sh = (v(shp) + v(shn))/2 - v(vcm)
let cm_m1 = (v(r1p) + v(r1n))/2 - v(vcm)
* nine levels: the S/H's hold ends at 1.35 + k x 0.1 us, MDAC1's amplify at 1.40 + k x 0.1 us
let esh = vector(9)
let em1 = vector(9)
let k = 0
while k < 9
  let tsh = 1.349u + k*100n
  let tm1 = 1.399u + k*100n
  meas tran csh find cm_sh at=$&tsh
  meas tran cm1 find cm_m1 at=$&tm1
  let esh[k] = csh
  let em1[k] = cm1
  let k = k + 1
end
meas tran vcm_level find v(vcm) at=1.349u
let cm_sh_mv = 1000*mean(esh)
let cm_sh_max_mv = 1000*vecmax(abs(esh))
let cm_m1_mv = 1000*mean(em1)
let cm_m1_max_mv = 1000*vecmax(abs(em1))
let cm_block_mv = cm_sh_max_mv
if cm_m1_max_mv > cm_sh_max_mv
  let cm_block_mv = cm_m1_max_mv
end
print vcm_level cm_sh_mv cm_sh_max_mv cm_m1_mv cm_m1_max_mv cm_block_mv
.endc
.end
