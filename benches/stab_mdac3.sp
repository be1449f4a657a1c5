Loop gain of the MDAC3 amplifier in amplify and of its common-mode loop
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/dacsel.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/strongarm_mid.spice
.include ../spice/mdac23.spice
.include ../spice/flash.spice
.param vdd=1.2
* rshunt (1 TOhm on every node) lets the operating point converge at slow
.options method=gear reltol=1e-4 rshunt=1e12

* The stage's own network (mdac23_sc: capacitors, switches, DAC, CMFB, comparators and wire loads) is held in
* amplify; the loop is cut between it and the amplifier with Middlebrook's double injection (a series voltage
* source and a shunt current source, one AC run each), so the loading on both sides of the cut is kept. The
* differential cut is at the amplifier's gates, the common-mode cut at its cmfb pin. The switched-capacitor
* CMFB acts as a continuous capacitive divider with the switches held. Nodes that only caps reach get their
* operating point through 1 GH inductors (open at the analysed frequencies): the summing nodes from VCMI, the
* cmfb node from a source that gives the charge balance of the CMFB, vbp + (output CM - VCM).
* Load: the flash, its seven comparators deciding (strobe high, gates on) behind their 20 kOhm.
* beta_mdac3 is the loop gain over the amplifier's gain into the same load at the loop's unity-gain frequency.

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* a copy that only the operating-point sources read
ibpr vbpr 0 5u
xbpr vbpr vbpr vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vt55 t55 0 0.55
vt65 t65 0 0.65
vsrc src 0 0.6

* MDAC3 amplifying: pa, pae high; ps, pse low; its own comparators decide on a zero input (middle level)
vt2p b2p a2p dc 0 ac 0
vt2n b2n a2n dc 0 ac 0 180
it2p 0 b2p dc 0 ac 0
it2n 0 b2n dc 0 ac 0 180
vc2 cb2 ca2 dc 0 ac 0
ic2 0 cb2 dc 0 ac 0
xsc2 src src o2p o2n a2p a2n ca2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd vrefp vrefn vcm vcmi t55 t65 vbp
+ s21 s20 vdd 0 mdac23_sc
xota2 b2n b2p o2p o2n cb2 vbn vbp 0 0 vdd 0 ota_mdac
ecm2 dc2 0 vol='v(vbpr) + (v(o2p) + v(o2n))/2 - 0.6'
ldc2 dc2 ca2 1e9
ldt2p a2p vcmi 1e9
ldt2n a2n vcmi 1e9

* the flash reads MDAC3's output
vt45 t45 0 0.45
vt50 t50 0 0.50
vt60 t60 0 0.60
vt70 t70 0 0.70
vt75 t75 0 0.75
xfl o2p o2n t45 t50 t55 t60 t65 t70 t75 vdd f0 f1 f2 f3 f4 f5 f6 vdd 0 flash

.control
save all
let pm_min = 1000
let cm_min = 1000
* mdac3: differential loop
alter @vt2p[acmag] = 0.5
alter @vt2n[acmag] = 0.5
ac dec 20 1k 3g
let tv = -(v(a2p) - v(a2n))/(v(b2p) - v(b2n))
let av = (v(o2p) - v(o2n))/(v(b2p) - v(b2n))
alter @vt2p[acmag] = 0
alter @vt2n[acmag] = 0
alter @it2p[acmag] = 0.5
alter @it2n[acmag] = 0.5
ac dec 20 1k 3g
alter @it2p[acmag] = 0
alter @it2n[acmag] = 0
let ia = i(vt2p) - i(vt2n)
let ti = ia/(1 - ia)
let tvx = ac1.tv
let t = (tvx*ti - 1)/(tvx + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let bdb = db(t/ac1.av)
meas ac a0_db find tdb at=1k
meas ac ugf_hz when tdb=0
meas ac ph_u find tph at=ugf_hz
meas ac beta_db find bdb at=ugf_hz
let pm = 180 + ph_u
if pm > 180
  let pm = pm - 360
end
if pm > 180
  let pm = pm - 360
end
if pm < -180
  let pm = pm + 360
end
let ugf_mhz = ugf_hz/1e6
let beta = 10^(beta_db/20)
echo "a0_db_mdac3 = $&a0_db"
echo "ugf_mhz_mdac3 = $&ugf_mhz"
echo "beta_mdac3 = $&beta"
echo "pm_deg_mdac3 = $&pm"
if pm < pm_min
  let pm_min = pm
end
* mdac3: common-mode loop
alter @vc2[acmag] = 1
ac dec 20 1k 3g
let tv = -v(ca2)/v(cb2)
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 1k 3g
alter @ic2[acmag] = 0
let ia = i(vc2)
let ti = ia/(1 - ia)
let tvx = ac3.tv
let t = (tvx*ti - 1)/(tvx + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1k
meas ac ugf_hz when tdb=0
meas ac ph_u find tph at=ugf_hz
let pm = 180 + ph_u
if pm > 180
  let pm = pm - 360
end
if pm > 180
  let pm = pm - 360
end
if pm < -180
  let pm = pm + 360
end
let ugf_mhz = ugf_hz/1e6
echo "cm_a0_db_mdac3 = $&a0_db"
echo "cm_ugf_mhz_mdac3 = $&ugf_mhz"
echo "cm_pm_deg_mdac3 = $&pm"
if pm < cm_min
  let cm_min = pm
end
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_min"
.endc
.end
