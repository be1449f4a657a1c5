MDAC1 block bench: residue gain and error, settling, and start from all-zero through init
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.include ../spice/mdac1.spice
.param vdd=1.2
* Trapezoidal integration with a 2 ns largest step (TSTEP alone would set 0.1 ns): side by side at typ, 142 to 53 s,
* the gain error -0.210 and -0.208 %
.options method=trap reltol=1e-4

* A characterisation of one block: the phases, references, bias and input are ideal bench sources.
* Every supply and reference rises from zero over 50 ns, so every node starts discharged; init is high
* until 250 ns. MDAC1 samples in the second half of each 100 ns cycle and amplifies in the first half of
* the next; its amplify phase pa runs 1.5 to 49 ns, the early pae to 45 ns, where MDAC2 samples.

vdd vdd 0 pwl(0 0 50n {vdd})
* MDAC1 on its own supply, for its current
vdm vdm 0 pwl(0 0 50n {vdd})
vss vss 0 0
vpd pd 0 0

* bias units, 5 uA each
ibn vdd vbn pwl(0 0 50n 5u)
xbn vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
ibp vbp vss pwl(0 0 50n 5u)
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vcm vcm 0 pwl(0 0 50n 0.6)
vcmi vcmi 0 pwl(0 0 50n 0.3)
vrefp vrefp 0 pwl(0 0 50n 0.8)
vrefn vrefn 0 pwl(0 0 50n 0.4)
vt55 t55 0 pwl(0 0 50n 0.55)
vt65 t65 0 pwl(0 0 50n 0.65)

* input: the S/H's held output, 200 Ohm a side; one level a cycle, sampled at 99 ns of its cycle
vdif dif 0 pwl(0n 0 210n 0 210.5n -0.35 310n -0.35 310.5n -0.35 410n -0.35 410.5n -0.25 510n -0.25 510.5n -0.15 610n -0.15 610.5n -0.05 710n -0.05 710.5n 0.05 810n 0.05 810.5n 0.15 910n 0.15 910.5n 0.25 1010n 0.25 1010.5n 0.39)
esp srcp 0 vol='v(vcm) + v(dif)/2'
esn srcn 0 vol='v(vcm) - v(dif)/2'
rsp srcp inp 200
rsn srcn inn 200

* phases, 0.2 ns edges; the last amplify phase lasts 350 ns longer, for the settled value
vups ups 0 pwl(0n 0 51.5n 0 51.7n 1 99n 1 99.2n 0 151.5n 0 151.7n 1 199n 1 199.2n 0 251.5n 0 251.7n 1 299n 1 299.2n 0 351.5n 0 351.7n 1 399n 1 399.2n 0 451.5n 0 451.7n 1 499n 1 499.2n 0 551.5n 0 551.7n 1 599n 1 599.2n 0 651.5n 0 651.7n 1 699n 1 699.2n 0 751.5n 0 751.7n 1 799n 1 799.2n 0 851.5n 0 851.7n 1 899n 1 899.2n 0 951.5n 0 951.7n 1 999n 1 999.2n 0 1051.5n 0 1051.7n 1 1099n 1 1099.2n 0)
vupse upse 0 pwl(0n 0 51.5n 0 51.7n 1 95n 1 95.2n 0 151.5n 0 151.7n 1 195n 1 195.2n 0 251.5n 0 251.7n 1 295n 1 295.2n 0 351.5n 0 351.7n 1 395n 1 395.2n 0 451.5n 0 451.7n 1 495n 1 495.2n 0 551.5n 0 551.7n 1 595n 1 595.2n 0 651.5n 0 651.7n 1 695n 1 695.2n 0 751.5n 0 751.7n 1 795n 1 795.2n 0 851.5n 0 851.7n 1 895n 1 895.2n 0 951.5n 0 951.7n 1 995n 1 995.2n 0 1051.5n 0 1051.7n 1 1095n 1 1095.2n 0)
vupa upa 0 pwl(0n 0 1.5n 0 1.7n 1 49n 1 49.2n 0 101.5n 0 101.7n 1 149n 1 149.2n 0 201.5n 0 201.7n 1 249n 1 249.2n 0 301.5n 0 301.7n 1 349n 1 349.2n 0 401.5n 0 401.7n 1 449n 1 449.2n 0 501.5n 0 501.7n 1 549n 1 549.2n 0 601.5n 0 601.7n 1 649n 1 649.2n 0 701.5n 0 701.7n 1 749n 1 749.2n 0 801.5n 0 801.7n 1 849n 1 849.2n 0 901.5n 0 901.7n 1 949n 1 949.2n 0 1001.5n 0 1001.7n 1 1049n 1 1049.2n 0 1101.5n 0 1101.7n 1 1499n 1 1499.2n 0)
vupae upae 0 pwl(0n 0 1.5n 0 1.7n 1 45n 1 45.2n 0 101.5n 0 101.7n 1 145n 1 145.2n 0 201.5n 0 201.7n 1 245n 1 245.2n 0 301.5n 0 301.7n 1 345n 1 345.2n 0 401.5n 0 401.7n 1 445n 1 445.2n 0 501.5n 0 501.7n 1 545n 1 545.2n 0 601.5n 0 601.7n 1 645n 1 645.2n 0 701.5n 0 701.7n 1 745n 1 745.2n 0 801.5n 0 801.7n 1 845n 1 845.2n 0 901.5n 0 901.7n 1 945n 1 945.2n 0 1001.5n 0 1001.7n 1 1045n 1 1045.2n 0 1101.5n 0 1101.7n 1 1499n 1 1499.2n 0)
* strobes: MDAC1's comparators 1.6 ns after pse falls, MDAC2's 1.6 ns after pae falls
vusa usa 0 pwl(0n 0 96.6n 0 96.8n 1 150.2n 1 150.4n 0 196.6n 0 196.8n 1 250.2n 1 250.4n 0 296.6n 0 296.8n 1 350.2n 1 350.4n 0 396.6n 0 396.8n 1 450.2n 1 450.4n 0 496.6n 0 496.8n 1 550.2n 1 550.4n 0 596.6n 0 596.8n 1 650.2n 1 650.4n 0 696.6n 0 696.8n 1 750.2n 1 750.4n 0 796.6n 0 796.8n 1 850.2n 1 850.4n 0 896.6n 0 896.8n 1 950.2n 1 950.4n 0 996.6n 0 996.8n 1 1050.2n 1 1050.4n 0 1096.6n 0 1096.8n 1 1150.2n 1 1150.4n 0)
vusb usb 0 pwl(0n 0 46.6n 0 46.8n 1 100.2n 1 100.4n 0 146.6n 0 146.8n 1 200.2n 1 200.4n 0 246.6n 0 246.8n 1 300.2n 1 300.4n 0 346.6n 0 346.8n 1 400.2n 1 400.4n 0 446.6n 0 446.8n 1 500.2n 1 500.4n 0 546.6n 0 546.8n 1 600.2n 1 600.4n 0 646.6n 0 646.8n 1 700.2n 1 700.4n 0 746.6n 0 746.8n 1 800.2n 1 800.4n 0 846.6n 0 846.8n 1 900.2n 1 900.4n 0 946.6n 0 946.8n 1 1000.2n 1 1000.4n 0 1046.6n 0 1046.8n 1 1100.2n 1 1100.4n 0)
vuin uin 0 pwl(0 1 250.3n 1 250.5n 0)
eps ps 0 vol='v(vdd)*v(ups)'
epsb psb 0 vol='v(vdd)*(1 - v(ups))'
epse pse 0 vol='v(vdd)*v(upse)'
epseb pseb 0 vol='v(vdd)*(1 - v(upse))'
epa pa 0 vol='v(vdd)*v(upa)'
epab pab 0 vol='v(vdd)*(1 - v(upa))'
epae pae 0 vol='v(vdd)*v(upae)'
epaeb paeb 0 vol='v(vdd)*(1 - v(upae))'
esa sa 0 vol='v(vdd)*v(usa)'
esb sb 0 vol='v(vdd)*v(usb)'
einit init 0 vol='v(vdd)*v(uin)'
einitb initb 0 vol='v(vdd)*(1 - v(uin))'

xm1 inp inn outp outn ps psb pse pseb pa pab pae paeb sa init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp pd
+ s1 s0 vdm vss mdac1

* load: MDAC2 samples the residue in pa on 2 x 100 fF Cs and 2 x 100 fF Cf a side, one switch each, top
* plates to VCMI on pae; while MDAC1 samples, its virtual ground holds the top plates near VCMI and its
* bottom plates are parked at VCM here. Two comparators read the residue through 20 kOhm.
xl2sp outp l2sp pa pab vdd vss tgate
xl2fp outp l2fp pa pab vdd vss tgate
xl2tp l2tp vcmi pae paeb vdd vss tgate
xl2gp l2tp vcmi ps psb vdd vss tgate
xl2rsp l2sp vcm ps psb vdd vss tgate
xl2rfp l2fp vcm ps psb vdd vss tgate
xl2cs1p l2tp l2sp cap_cmim w=8.1u l=8.1u
xl2cs2p l2tp l2sp cap_cmim w=8.1u l=8.1u
xl2cf1p l2tp l2fp cap_cmim w=8.1u l=8.1u
xl2cf2p l2tp l2fp cap_cmim w=8.1u l=8.1u
xl2sn outn l2sn pa pab vdd vss tgate
xl2fn outn l2fn pa pab vdd vss tgate
xl2tn l2tn vcmi pae paeb vdd vss tgate
xl2gn l2tn vcmi ps psb vdd vss tgate
xl2rsn l2sn vcm ps psb vdd vss tgate
xl2rfn l2fn vcm ps psb vdd vss tgate
xl2cs1n l2tn l2sn cap_cmim w=8.1u l=8.1u
xl2cs2n l2tn l2sn cap_cmim w=8.1u l=8.1u
xl2cf1n l2tn l2fn cap_cmim w=8.1u l=8.1u
xl2cf2n l2tn l2fn cap_cmim w=8.1u l=8.1u
xl2cup l2gup l2gun l2rup l2run sb l2u l2ub vdd vss strongarm
xl2rgup outp l2gup vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rgun outn l2gun vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrup t65 l2rup vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrun t55 l2run vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2clo l2glp l2gln l2rlp l2rln sb l2l l2lb vdd vss strongarm
xl2rglp outp l2glp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rgln outn l2gln vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrlp t55 l2rlp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xl2rrln t65 l2rln vss rppd w=0.5e-6 l=38e-6 m=1 b=0
* wire between the stages
xl2wp outp vss cparasitic c=10f
xl2wn outn vss cparasitic c=10f

.control
save outp outn s1 s0 i(vdm) xm1.cmfb
tran 0.1n 1500n 0 2n
let vres = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let dec = (v(s1) gt 0.6) + (v(s0) gt 0.6) - 1

* residue at the end of each window (pae falls at 45 ns), levels sampled in cycles 3 to 10; cycle 2, the
* first after init, is read on its own
meas tran res_first find vres at=344.9n
meas tran cm_first find vocm at=344.9n
let res_first_err_mv = 1000*abs(res_first - (2*(-0.35) + 0.4))
let lev = vector(8)
let res = vector(8)
let dk = vector(8)
let cmerr = vector(8)
let lev[0] = -0.35
let lev[1] = -0.25
let lev[2] = -0.15
let lev[3] = -0.05
let lev[4] = 0.05
let lev[5] = 0.15
let lev[6] = 0.25
let lev[7] = 0.39
let k = 0
while k < 8
  let tk = (k + 4)*100e-9 + 44.9e-9
  meas tran rv find vres at=$&tk
  meas tran dv find dec at=$&tk
  meas tran cv find vocm at=$&tk
  let res[k] = rv
  let dk[k] = dv
  let cmerr[k] = cv - 0.6
  let k = k + 1
end
* the DAC step is taken as ideal (0.4 V), so what is left is 2 x the input plus the stage's offset
let y = res + 0.4*dk
let mx = mean(lev)
let my = mean(y)
let slope = (mean(lev*y) - mx*my)/(mean(lev*lev) - mx*mx)
let icpt = my - slope*mx
let dev = y - 2*lev
let fitdev = y - (slope*lev + icpt)
let res_gain = slope
let res_gain_err_pct = 100*(slope - 2)/2
let res_offset_in_mv = 1000*icpt/2
let res_err_mv = 1000*vecmax(abs(dev))
let res_err_pct_fs = 100*vecmax(abs(dev))/0.8
let res_fitdev_mv = 1000*vecmax(abs(fitdev))
let cm_err_mv = 1000*vecmax(abs(cmerr))
let dk_expect = (lev gt 0.1) + (lev gt -0.1) - 1
let dec_wrong = vecmax(abs(dk - dk_expect))

* settling: the last level (0.39 V, residue 0.38 V from the sampling phase's zero), 38 ns into its amplify
* phase, against the value 350 ns later
meas tran v38 find vres at=1139.5n
meas tran vfin find vres at=1490n
let settle_err_pct = 100*abs(v38 - vfin)/0.8
let settle_err_mv = 1000*abs(v38 - vfin)
meas tran iavg avg i(vdm) from=600n to=800n
let mdac1_ua = -1e6*iavg
let k = 0
while k < 8
  let lk = lev[k]
  let rk = res[k]
  let dd = dk[k]
  let ek = 1000*dev[k]
  echo "level $&lk residue $&rk decision $&dd err_mv $&ek"
  let k = k + 1
end
echo "res_gain = $&res_gain"
echo "res_gain_err_pct = $&res_gain_err_pct"
echo "res_offset_in_mv = $&res_offset_in_mv"
echo "res_err_mv = $&res_err_mv"
echo "res_err_pct_fs = $&res_err_pct_fs"
echo "res_fitdev_mv = $&res_fitdev_mv"
echo "dec_wrong = $&dec_wrong"
echo "settle_err_pct = $&settle_err_pct"
echo "settle_err_mv = $&settle_err_mv"
echo "res_first_err_mv = $&res_first_err_mv"
echo "cm_first_v = $&cm_first"
echo "cm_err_mv = $&cm_err_mv"
echo "mdac1_ua = $&mdac1_ua"
.endc
.end
