* refgen with bias: start-up from all-zero of VREFP, VREFN, VCM and VCMI with the init load, reference errors,
* kick recovery, tap moves at the comparator strobes, currents, power-down current
.options method=gear reltol=1e-4
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include ../spice/refgen.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/strongarm_mid.spice
.include ../spice/flash.spice

* supplies: bias and refgen on separate sources to split the current
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0
iib vddb ibias 1u
rib vddb ibias 10meg
vref vref 0 0.4

* all-zero start (uic), PD released at t0 = 100 ns, PD again at 2 us
* boost driven as init: high in PD and for 300 ns after the release, the shortest init (release just before a
* CLK rise, init ending three cycles later)
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 2u 0 2.0005u {vdd})
vpdb pdb 0 pwl(0 0 100n 0 100.5n {vdd} 2u {vdd} 2.0005u 0)
vbst boost 0 pwl(0 {vdd} 400n {vdd} 400.5n 0 2u 0 2.0005u {vdd})

* init load, connected while boost is high: what the S/H, the MDACs and the flash tie to VCM and VCMI during
* init, measured on those blocks by refgen_initload.sp (equivalent capacitance while VCM ramps): 20 to 22 pF
* on VCM over the corners; on VCMI the coupling from the VCM side cancels its own ~1 pF, which is kept here
.model swinit sw vt=0.6 vh=0.05 ron=10 roff=1e12
sli vcm cli boost 0 swinit
cli cli 0 22p
slii vcmi clii boost 0 swinit
clii clii 0 1p

xb ibias pd vbn vbp vddb vss bias
xr vref pd pdb boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vddr vss refgen

* amplify-phase kick: 60 fC from VREFP into VREFN in 4 ns at 1.5 us
ik vrefp vrefn pwl(0 0 1.5u 0 1.5005u 15u 1.5035u 15u 1.504u 0)

* readers of the taps from 1.7 us: the flash and MDAC2's two comparators on cmpb (CLK low), MDAC1's and
* MDAC3's four on cmpa (CLK high), each gate through 20 kOhm; their signal inputs sit at 0.6 V
vstb cmpb 0 pulse(0 {vdd} 1.75u 0.3n 0.3n 49.5n 100n 2)
vsta cmpa 0 pulse(0 {vdd} 1.7u 0.3n 0.3n 49.5n 100n 3)
vsig sig 0 0.6
xfl sig sig t45 t50 t55 t60 t65 t70 t75 cmpb f0 f1 f2 f3 f4 f5 f6 vddr vss flash
xgs sig gs vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr65 t65 g65 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr55 t55 g55 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr65a t65 g65a vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr55a t55 g55a vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr65c t65 g65c vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xr55c t55 g55c vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xm2u gs gs g65 g55 cmpb m2u m2ub vddr vss strongarm
xm2l gs gs g55 g65 cmpb m2l m2lb vddr vss strongarm
xm1u gs gs g65a g55a cmpa m1u m1ub vddr vss strongarm
xm1l gs gs g55a g65a cmpa m1l m1lb vddr vss strongarm
xm3u gs gs g65c g55c cmpa m3u m3ub vddr vss strongarm
xm3l gs gs g55c g65c cmpa m3l m3lb vddr vss strongarm

* loads: taps 0.5 pF each, bias lines of the other blocks
cl1 vcm 0 0.5p
cl2 vcmi 0 0.5p
cl3 t45 0 0.5p
cl4 t50 0 0.5p
cl5 t55 0 0.5p
cl6 t60 0 0.5p
cl7 t65 0 0.5p
cl8 t70 0 0.5p
cl9 t75 0 0.5p
cvbn vbn 0 2p
cvbp vbp vddb 4p

.control
save vrefp vrefn vcm vcmi t45 t50 t55 t65 t70 t75 vbn vbp i(vddb) i(vddr)
tran 0.5n 2.9u uic
meas tran vpf find v(vrefp) at=1.49u
meas tran vnf find v(vrefn) at=1.49u
meas tran vcmf find v(vcm) at=1.49u
meas tran vcmif find v(vcmi) at=1.49u
* start-up: last exit from a +-2 mV band around the settled value, both rails
let errp = abs(v(vrefp) - vpf)
let errn = abs(v(vrefn) - vnf)
meas tran tp1 when errp=2m cross=last from=100n to=1.49u
meas tran tn1 when errn=2m cross=last from=100n to=1.49u
let tsu = tp1
if tn1 > tsu
  let tsu = tn1
end
let refgen_startup_ns = (tsu-100n)*1e9
* VCM and VCMI: level when boost (init) ends, and last exit from +-5 mV of the settled value
meas tran vcmb find v(vcm) at=400n
meas tran vcmib find v(vcmi) at=400n
meas tran vpb find v(vrefp) at=400n
let vcm_err_end_init_mv = (vcmb-vcmf)*1e3
let vcmi_err_end_init_mv = (vcmib-vcmif)*1e3
let vrefp_err_end_init_mv = (vpb-vpf)*1e3
let errc = abs(v(vcm) - vcmf)
let errci = abs(v(vcmi) - vcmif)
meas tran tc1 when errc=5m cross=last from=100n to=1.49u
meas tran tci1 when errci=5m cross=last from=100n to=1.49u
let vcm_startup_ns = (tc1-100n)*1e9
let vcmi_startup_ns = (tci1-100n)*1e9
let vrefp_startup_ns = (tp1-100n)*1e9
let vrefn_startup_ns = (tn1-100n)*1e9
print vrefp_startup_ns vrefn_startup_ns vcm_startup_ns vcmi_startup_ns vrefp_err_end_init_mv vcm_err_end_init_mv vcmi_err_end_init_mv
meas tran vpmax max v(vrefp) from=100n to=1.49u
meas tran vnmax max v(vrefn) from=100n to=1.49u
let vrefp_overshoot_mv = (vpmax-vpf)*1e3
let vrefn_overshoot_mv = (vnmax-vnf)*1e3
* bias lines after the start-up kick
meas tran vbnf find v(vbn) at=1.49u
meas tran vbnmax max v(vbn) from=100n to=1.49u
meas tran vbpf find v(vbp) at=1.49u
meas tran vbpmin min v(vbp) from=150n to=1.49u
meas tran vbn300 find v(vbn) at=300n
let vbn_overshoot_mv = (vbnmax-vbnf)*1e3
let vbp_undershoot_mv = (vbpf-vbpmin)*1e3
let vbn_err_end_init_mv = (vbn300-vbnf)*1e3
let vrefp_err_mv = (vpf-2*0.4)*1e3
let vrefn_err_mv = (vnf-0.4)*1e3
let vcm_err_mv = (vcmf-0.6)*1e3
let vcmi_err_mv = (vcmif-0.3)*1e3
* kick: VREFP - VREFN against its value before the kick
let dref = v(vrefp)-v(vrefn)
meas tran d0 find dref at=1.499u
meas tran dmin min dref from=1.5u to=1.7u
meas tran d40 find dref at=1.54u
let kick_mv = (d0-dmin)*1e3
let kick_err40_mv = (d0-d40)*1e3
let dlo = d0-2m
meas tran tk when dref=dlo cross=last from=1.5u to=1.69u
let kick_recover_ns = (tk-1.5u)*1e9
meas tran ir avg i(vddr) from=1.3u to=1.49u
meas tran irb avg i(vddr) from=300n to=390n
let refgen_boost_ua = -irb*1e6
print refgen_boost_ua
meas tran ib avg i(vddb) from=1.3u to=1.49u
meas tran ipr avg i(vddr) from=2.4u to=2.9u
meas tran ipb avg i(vddb) from=2.4u to=2.9u
meas tran vpd_p find v(vrefp) at=2.9u
let refgen_ua = -ir*1e6
let bias_ua = -ib*1e6
let refgen_pd_ua = -ipr*1e6
let bias_pd_ua = -ipb*1e6
let vrefp_pd_mv = vpd_p*1e3
print refgen_startup_ns vrefp_err_mv vrefn_err_mv vcm_err_mv vcmi_err_mv vrefp_overshoot_mv vrefn_overshoot_mv
print vbn_overshoot_mv vbp_undershoot_mv vbn_err_end_init_mv
* tap moves at the strobes, against the level just before the first one
let tapmax = 0
foreach tp vcm vcmi t45 t50 t55 t65 t70 t75
  meas tran v0_$tp find v($tp) at=1.695u
  meas tran vmin_$tp min v($tp) from=1.7u to=1.99u
  meas tran vmax_$tp max v($tp) from=1.7u to=1.99u
  let mv = 1e3 * (v0_$tp - vmin_$tp)
  let mu = 1e3 * (vmax_$tp - v0_$tp)
  if mu > mv
    let mv = mu
  end
  if mv > tapmax
    let tapmax = mv
  end
  echo "tap_move_mv_$tp = $&mv"
end
let tap_move_mv = tapmax
print tap_move_mv
print kick_mv kick_err40_mv kick_recover_ns refgen_ua bias_ua refgen_pd_ua bias_pd_ua vrefp_pd_mv
.endc
.end
