Loop gains in p1, extracted: the S/H sampling (unity feedback), MDAC1 amplifying, and their common-mode loops
.include ../spice/mdac23.spice
.param vdd=1.2
* rshunt (1 GOhm on every node) lets the operating point converge at slow; at the crossovers every node is far
* below it
.options method=gear reltol=1e-4 rshunt=1e9

* sh_cut and mdac1_cut are the drawn blocks' extracted netlists as the sign-off gives them, with their
* amplifiers' input-pair gates and cmfb gates moved to ports of their own by benches/cut.py (the bench script
* writes them beside this deck). Each loop is cut there with Middlebrook's double injection (a series voltage
* source and a shunt current source, one AC run each), so the loading on both sides of the cut is kept; with
* no injection the sources close the loop. The switches are held in p1, so each switched-capacitor CMFB acts
* as a continuous capacitive divider. Nodes that only caps reach get their operating point through 1 GH
* inductors (open at the analysed frequencies): MDAC1's summing nodes from its outputs, as sampling left them
* (which also closes its amplifier's DC loop), and each cmfb node from a source that gives the charge balance
* of the switched-capacitor CMFB, vbias + (output CM - VCM).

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

* The unity-feedback loop also has an all-off operating point, which init avoids in the converter; the
* amplifiers' nodes start near their working point.
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(a1p)=0.6 v(a1n)=0.6 v(b1p)=0.6 v(b1n)=0.6 v(ca1)=0.45 v(cb1)=0.45
+ v(xs.xota_o1p)=0.65 v(xs.xota_o1n)=0.65 v(xs.xota_cm1)=0.65 v(xs.xota_tail)=0.22 v(xs.xota_d1p)=0.36
+ v(xs.xota_d1n)=0.36 v(xs.xota_vcas1)=0.77 v(xs.xota_s2p)=0.14 v(xs.xota_s2n)=0.14 v(xs.xota_pdb)={vdd}
.nodeset v(oap)=0.6 v(oan)=0.6 v(aap)=0.6 v(aan)=0.6 v(abp)=0.6 v(abn)=0.6 v(caa)=0.42 v(cab)=0.42
+ v(xm.xota_o1p)={vdd-0.45} v(xm.xota_o1n)={vdd-0.45} v(xm.xota_cm1)={vdd-0.45} v(xm.xota_tail)=0.25
+ v(xm.xota_d1p)=0.42 v(xm.xota_d1n)=0.42 v(xm.xota_vcas1)=0.79 v(xm.xota_s2p)=0.15 v(xm.xota_s2n)=0.15
+ v(xm.xota_pdb)={vdd}
* MDAC1's comparators are strobed, so its DAC takes one level: which one does not matter to the loop, as each
* is a source behind two switch units
.nodeset v(as1)=0 v(as0)={vdd} v(xm.s1b)={vdd} v(xm.s0b)=0

* S/H in p1: unity feedback, bottom plates on the column (1 kOhm and 1 pF a side)
vt1p b1p a1p dc 0 ac 0
vt1n b1n a1n dc 0 ac 0 180
it1p 0 b1p dc 0 ac 0
it1n 0 b1n dc 0 ac 0 180
vc1 cb1 ca1 dc 0 ac 0
ic1 0 cb1 dc 0 ac 0
rs1p src in1p 1k
cs1p in1p 0 1p
rs1n src in1n 1k
cs1n in1n 0 1p
xs in1p in1n o1p o1n vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vcm vbn vbp 0 vdd 0 a1p b1p a1n b1n ca1 cb1 sh_cut
ecm1 dc1 0 vol='v(vbnr) + (v(o1p) + v(o1n))/2 - 0.6'
ldc1 dc1 ca1 1e9

* MDAC1 amplifying the S/H's output, which its comparators read (strobed): Cf on the output, Cs on the DAC
vtap abp aap dc 0 ac 0
vtan abn aan dc 0 ac 0 180
itap 0 abp dc 0 ac 0
itan 0 abn dc 0 ac 0 180
vca cab caa dc 0 ac 0
ica 0 cab dc 0 ac 0
xm o1p o1n oap oan 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd vrefp vrefn vcm vcmi t55 t65 vbn vbp 0 as1 as0 vdd 0
+ aap abp aan abn caa cab mdac1_cut
ecma dca 0 vol='v(vbnr) + (v(oap) + v(oan))/2 - 0.6'
ldca dca caa 1e9
ldxap aap oap 1e9
ldxan aan oan 1e9

* MDAC2 sampling MDAC1's output: its network held in sampling (top plates on VCMI, comparators reset). Its
* amplifier is left out: its gates sit on the top plates, which a switch holds on VCMI, and with it the
* operating point took source stepping at every analysis. Its outputs and cmfb node are held by inductors.
x2 oap oan o2p o2n x2p x2n c2 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vrefp vrefn vcm vcmi t55 t65 vbp s21 s20 vdd 0
+ mdac23_sc
ldo2p o2p vcm 1e9
ldo2n o2n vcm 1e9
ldc2 vbp c2 1e9

.control
save all
let pm_min = 1000
let cm_min = 1000
op
echo "op_sh_out_cm_v = $&v(o1p)"
echo "op_mdac1_out_cm_v = $&v(oap)"
* sh_p1: differential loop
alter @vt1p[acmag] = 0.5
alter @vt1n[acmag] = 0.5
ac dec 20 1k 3g
let tv = -(v(a1p) - v(a1n))/(v(b1p) - v(b1n))
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @it1p[acmag] = 0.5
alter @it1n[acmag] = 0.5
ac dec 20 1k 3g
alter @it1p[acmag] = 0
alter @it1n[acmag] = 0
let ia = i(vt1p) - i(vt1n)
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
echo "a0_db_sh_p1 = $&a0_db"
echo "ugf_mhz_sh_p1 = $&ugf_mhz"
echo "pm_deg_sh_p1 = $&pm"
if pm < pm_min
  let pm_min = pm
end
* sh_p1: common-mode loop
alter @vc1[acmag] = 1
ac dec 20 1k 3g
let tv = -v(ca1)/v(cb1)
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 1k 3g
alter @ic1[acmag] = 0
let ia = i(vc1)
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
echo "cm_a0_db_sh_p1 = $&a0_db"
echo "cm_ugf_mhz_sh_p1 = $&ugf_mhz"
echo "cm_pm_deg_sh_p1 = $&pm"
if pm < cm_min
  let cm_min = pm
end
* mdac1_amp: differential loop
alter @vtap[acmag] = 0.5
alter @vtan[acmag] = 0.5
ac dec 20 1k 3g
let tv = -(v(aap) - v(aan))/(v(abp) - v(abn))
alter @vtap[acmag] = 0
alter @vtan[acmag] = 0
alter @itap[acmag] = 0.5
alter @itan[acmag] = 0.5
ac dec 20 1k 3g
alter @itap[acmag] = 0
alter @itan[acmag] = 0
let ia = i(vtap) - i(vtan)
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
echo "a0_db_mdac1_amp = $&a0_db"
echo "ugf_mhz_mdac1_amp = $&ugf_mhz"
echo "pm_deg_mdac1_amp = $&pm"
if pm < pm_min
  let pm_min = pm
end
* mdac1_amp: common-mode loop
alter @vca[acmag] = 1
ac dec 20 1k 3g
let tv = -v(caa)/v(cab)
alter @vca[acmag] = 0
alter @ica[acmag] = 1
ac dec 20 1k 3g
alter @ica[acmag] = 0
let ia = i(vca)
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
echo "cm_a0_db_mdac1_amp = $&a0_db"
echo "cm_ugf_mhz_mdac1_amp = $&ugf_mhz"
echo "cm_pm_deg_mdac1_amp = $&pm"
if pm < cm_min
  let cm_min = pm
end
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_min"
.endc
.end
