* refamps A and B, each running and with boost high, loop gain with ladder, decaps and tap loads
.options method=gear reltol=1e-4
* Two cap nodes in refgen rest on leakage alone outside boost, which leaves the operating point singular at -20 C.
.options rshunt=1e12
.include ../build/xschem/bias.spice
.include ../build/xschem/refamp.spice
.include ../spice/refgen.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias 1u
rib vdd ibias 10meg
vref vref 0 0.4
vpd pd 0 0
vbst boost 0 0
xb ibias pd vbn vbp vdd vss bias
xr vref fai fao fbb sd pd boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t65 t70 t75 vdd vss refgen_core
* DC level of the boost divider, which charge sets in the circuit; 10 MOhm is open above ~10 kHz
rsdt vrefp sd 10meg
rsdb sd 0 10meg

* loop breaks at the sense inputs: DC closed through 1 GH, AC driven through 1 F
lba fao fai 1g
cba fai inja 1
vinja inja 0 dc 0 ac 1
lbb vrefn fbb 1g
cbb fbb injb 1
vinjb injb 0 dc 0 ac 0

* tap loads, 0.5 pF each (t60 is the vcm node)
cl1 vcm 0 1p
cl2 vcmi 0 0.5p
cl3 t45 0 0.5p
cl4 t50 0 0.5p
cl5 t55 0 0.5p
cl7 t65 0 0.5p
cl8 t70 0 0.5p
cl9 t75 0 0.5p

.control
op
let vb = v(vdd)
set vbs = "$&vb"
let vrefp_err_mv = (v(vrefp)-0.8)*1e3
let vrefn_err_mv = (v(vrefn)-0.4)*1e3
print vrefp_err_mv vrefn_err_mv
ac dec 40 10 1g
let ta = -v(fao)/v(fai)
meas ac ugf_a_hz when vdb(ta)=0 fall=1
let pha = 180+180/pi*cph(ta)
meas ac pm_a find pha when vdb(ta)=0 fall=1
meas ac a0_a_db find vdb(ta) at=10
set pma = "$&pm_a"
alter vinja acmag=0
alter vinjb acmag=1
ac dec 40 10 1g
let tb = -v(vrefn)/v(fbb)
meas ac ugf_b_hz when vdb(tb)=0 fall=1
let phb = 180+180/pi*cph(tb)
meas ac pm_b find phb when vdb(tb)=0 fall=1
meas ac a0_b_db find vdb(tb) at=10
set pmb = "$&pm_b"
* refamp A in boost: it reads the capacitive divider sd, and its input pair's degeneration is shortened
alter vinjb acmag=0
alter vinja acmag=1
alter vbst dc = $vbs
ac dec 40 10 1g
let tab = -v(fao)/v(fai)
meas ac ugf_ab_hz when vdb(tab)=0 fall=1
let phab = 180+180/pi*cph(tab)
meas ac pm_ab find phab when vdb(tab)=0 fall=1
set pmab = "$&pm_ab"
* refamp B with boost high, as in init
alter vinja acmag=0
alter vinjb acmag=1
ac dec 40 10 1g
let tbb = -v(vrefn)/v(fbb)
meas ac ugf_bb_hz when vdb(tbb)=0 fall=1
let phbb = 180+180/pi*cph(tbb)
meas ac pm_bb find phbb when vdb(tbb)=0 fall=1
let pm_b_boost_deg = pm_bb
let pm_a_boost_deg = $pmab
let pm_a_deg = $pma
let pm_b_deg = $pmb
let pm_deg = pm_a_deg
if pm_b_deg < pm_deg
  let pm_deg = pm_b_deg
end
if pm_a_boost_deg < pm_deg
  let pm_deg = pm_a_boost_deg
end
if pm_b_boost_deg < pm_deg
  let pm_deg = pm_b_boost_deg
end
print pm_a_deg pm_b_deg pm_a_boost_deg pm_b_boost_deg pm_deg
.endc
.end
