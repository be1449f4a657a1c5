* Load that the converter puts on VCM and VCMI during init (every OTA output, summing node and CMFB cap tied to
* them), measured on the real S/H, MDACs and flash with ideal references
.options method=gear reltol=1e-4
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../spice/sh.spice
.include ../spice/mdac1.spice
.include ../spice/mdac23.spice
.include ../spice/flash.spice

vsup vdd 0 {vdd}
vss vss 0 0
iib vdd ibias 1u
rib vdd ibias 10meg

* clock from 0, PD released at 20 ns; the blocks' init is driven here and stays high
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb cinit cinitb run pdb cko vdd vss clkgen
xb ibias pd vbn vbp vdd vss bias
vini init 0 {vdd}
vinib initb 0 0

* references: VCM and VCMI ramp at 2 mV/ns and 1 mV/ns; every other reference is ideal and at its value
vcm vcm 0 pwl(0 0 100n 0 400n 0.6)
vcmi vcmi 0 pwl(0 0 100n 0 400n 0.3)
vrp vrefp 0 0.8
vrn vrefn 0 0.4
vt45 t45 0 0.45
vt50 t50 0 0.5
vt55 t55 0 0.55
vt65 t65 0 0.65
vt70 t70 0 0.7
vt75 t75 0 0.75

* input at mid-scale through the column network
vip vinp 0 0.6
vin vinn 0 0.6
rip vinp pinp 1k
rin vinn pinn 1k
cip pinp 0 1p
cin pinn 0 1p

xsh pinp pinn shp shn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd vss sh
xm1 shp shn r1p r1n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1_1 s1_0 vdd vss mdac1
xm2 r1p r1n r2p r2n p1 p1b p1e p1eb p2 p2b p2e p2eb cmpb init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s2_1 s2_0 vdd vss mdac23
xm3 r2p r2n r3p r3n p2 p2b p2e p2eb p1 p1b p1e p1eb cmpa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s3_1 s3_0 vdd vss mdac23
xfl r3p r3n t45 t50 t55 vcm t65 t70 t75 cmpb f0 f1 f2 f3 f4 f5 f6 vdd vss flash

.control
save i(vcm) i(vcmi)
tran 0.1n 400n uic
* equivalent capacitance while ramping: current over slope, averaged over two whole clock cycles
meas tran icm avg i(vcm) from=150n to=350n
meas tran icmi avg i(vcmi) from=150n to=350n
let c_init_vcm_pf = -icm/2e6*1e12
let c_init_vcmi_pf = -icmi/1e6*1e12
print c_init_vcm_pf c_init_vcmi_pf
.endc
.end
