Loop gains in p2, extracted: the S/H holding into MDAC1, MDAC1 sampling (unity feedback), and their common-mode loops
.include ../spice/mdac23.spice
.param vdd=1.2
* rshunt (1 GOhm on every node) lets the operating point converge at slow; at the crossovers every node is far
* below it
.options method=gear reltol=1e-4 rshunt=1e9

* sh_cut and mdac1_cut are the drawn blocks' extracted netlists as the sign-off gives them, with their
* amplifiers' input-pair gates and cmfb gates moved to ports of their own by benches/cut.py (the bench script
* writes them beside this deck). Each loop is cut there with Middlebrook's double injection (a series voltage
* source and a shunt current source, one AC run each), so the loading on both sides of the cut is kept; with
* no injection the sources close the loop. The switches are held in p2, so each switched-capacitor CMFB acts
* as a continuous capacitive divider. Nodes that only caps reach get their operating point through 1 GH
* inductors (open at the analysed frequencies): the summing nodes of the S/H from VCM and of MDAC2 from VCMI,
* as sampling left them, and each cmfb node from a source that gives the charge balance of the
* switched-capacitor CMFB, vbias + (output CM - VCM).

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* copies that only the operating-point sources read
ibnr vdd vbnr 5u
xbnr vbnr vbnr 0 0 sg13_lv_nmos w=1u l=1u ng=1
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vt55 t55 0 0.55
vt65 t65 0 0.65
vsrc src 0 0.6

* MDAC1's unity-feedback loop also has an all-off operating point, which init avoids in the converter; the
* amplifiers' nodes start near their working point.
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(a2p)=0.6 v(a2n)=0.6 v(b2p)=0.6 v(b2n)=0.6 v(ca2)=0.45 v(cb2)=0.45
+ v(xs.xota_o1p)=0.65 v(xs.xota_o1n)=0.65 v(xs.xota_cm1)=0.65 v(xs.xota_tail)=0.22 v(xs.xota_d1p)=0.36
+ v(xs.xota_d1n)=0.36 v(xs.xota_vcas1)=0.77 v(xs.xota_s2p)=0.14 v(xs.xota_s2n)=0.14 v(xs.xota_pdb)={vdd}
.nodeset v(osp)=0.6 v(osn)=0.6 v(sap)=0.6 v(san)=0.6 v(sbp)=0.6 v(sbn)=0.6 v(csa)=0.42 v(csb)=0.42
+ v(xm.xota_o1p)={vdd-0.45} v(xm.xota_o1n)={vdd-0.45} v(xm.xota_cm1)={vdd-0.45} v(xm.xota_tail)=0.25
+ v(xm.xota_d1p)=0.42 v(xm.xota_d1n)=0.42 v(xm.xota_vcas1)=0.79 v(xm.xota_s2p)=0.15 v(xm.xota_s2n)=0.15
+ v(xm.xota_pdb)={vdd}
.nodeset v(ss1)=0 v(ss0)={vdd} v(xm.s1b)={vdd} v(xm.s0b)=0

* S/H in p2: Cs flipped onto the outputs, input switches open on the column (1 kOhm and 1 pF a side)
vt2p b2p a2p dc 0 ac 0
vt2n b2n a2n dc 0 ac 0 180
it2p 0 b2p dc 0 ac 0
it2n 0 b2n dc 0 ac 0 180
vc2 cb2 ca2 dc 0 ac 0
ic2 0 cb2 dc 0 ac 0
rs2p src in2p 1k
cs2p in2p 0 1p
rs2n src in2n 1k
cs2n in2n 0 1p
xs in2p in2n o2p o2n 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vcm vbn vbp 0 vdd 0 a2p b2p a2n b2n ca2 cb2 sh_cut
ecm2 dc2 0 vol='v(vbnr) + (v(o2p) + v(o2n))/2 - 0.6'
ldc2 dc2 ca2 1e9
ldt2p a2p vcm 1e9
ldt2n a2n vcm 1e9

* MDAC1 sampling the S/H's output: ps and pse closed, its amplifier in unity feedback through the
* summing-node switches, comparators reset
vtsp sbp sap dc 0 ac 0
vtsn sbn san dc 0 ac 0 180
itsp 0 sbp dc 0 ac 0
itsn 0 sbn dc 0 ac 0 180
vcs csb csa dc 0 ac 0
ics 0 csb dc 0 ac 0
xm o2p o2n osp osn vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vrefp vrefn vcm vcmi t55 t65 vbn vbp 0 ss1 ss0 vdd 0
+ sap sbp san sbn csa csb mdac1_cut
ecms dcs 0 vol='v(vbnr) + (v(osp) + v(osn))/2 - 0.6'
ldcs dcs csa 1e9

* MDAC2 amplifying: its input switches open on MDAC1's outputs, its comparators on them (reset). Its
* amplifier, behind the open switches, is left out; the network's nodes are held by inductors.
x2 osp osn o3p o3n x3p x3n c3 0 vdd 0 vdd vdd 0 vdd 0 0 0 vdd vrefp vrefn vcm vcmi t55 t65 vbp s21 s20 vdd 0
+ mdac23_sc
ldo3p o3p vcm 1e9
ldo3n o3n vcm 1e9
ldx3p x3p vcmi 1e9
ldx3n x3n vcmi 1e9
ldc3 vbp c3 1e9

.control
save all
let pm_min = 1000
let cm_min = 1000
op
echo "op_sh_out_cm_v = $&v(o2p)"
echo "op_mdac1_out_cm_v = $&v(osp)"
* sh_p2: differential loop
alter @vt2p[acmag] = 0.5
alter @vt2n[acmag] = 0.5
ac dec 20 1k 3g
let tv = -(v(a2p) - v(a2n))/(v(b2p) - v(b2n))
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
echo "a0_db_sh_p2 = $&a0_db"
echo "ugf_mhz_sh_p2 = $&ugf_mhz"
echo "pm_deg_sh_p2 = $&pm"
if pm < pm_min
  let pm_min = pm
end
* sh_p2: common-mode loop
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
echo "cm_a0_db_sh_p2 = $&a0_db"
echo "cm_ugf_mhz_sh_p2 = $&ugf_mhz"
echo "cm_pm_deg_sh_p2 = $&pm"
if pm < cm_min
  let cm_min = pm
end
* mdac1_sample: differential loop
alter @vtsp[acmag] = 0.5
alter @vtsn[acmag] = 0.5
ac dec 20 1k 3g
let tv = -(v(sap) - v(san))/(v(sbp) - v(sbn))
alter @vtsp[acmag] = 0
alter @vtsn[acmag] = 0
alter @itsp[acmag] = 0.5
alter @itsn[acmag] = 0.5
ac dec 20 1k 3g
alter @itsp[acmag] = 0
alter @itsn[acmag] = 0
let ia = i(vtsp) - i(vtsn)
let ti = ia/(1 - ia)
let tvx = ac5.tv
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
echo "a0_db_mdac1_sample = $&a0_db"
echo "ugf_mhz_mdac1_sample = $&ugf_mhz"
echo "pm_deg_mdac1_sample = $&pm"
if pm < pm_min
  let pm_min = pm
end
* mdac1_sample: common-mode loop
alter @vcs[acmag] = 1
ac dec 20 1k 3g
let tv = -v(csa)/v(csb)
alter @vcs[acmag] = 0
alter @ics[acmag] = 1
ac dec 20 1k 3g
alter @ics[acmag] = 0
let ia = i(vcs)
let ti = ia/(1 - ia)
let tvx = ac7.tv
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
echo "cm_a0_db_mdac1_sample = $&a0_db"
echo "cm_ugf_mhz_mdac1_sample = $&ugf_mhz"
echo "cm_pm_deg_mdac1_sample = $&pm"
if pm < cm_min
  let cm_min = pm
end
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_min"
.endc
.end
