MDAC1 block bench: input-referred offset of the stage (run with fixed-seed mismatch samples)
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.include ../spice/mdac1.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* A characterisation of one block: the phases, references, bias and input are ideal bench sources.
* Every supply and reference rises from zero over 50 ns, so every node starts discharged; init is high
* until 250 ns. MDAC1 samples in the second half of each 100 ns cycle and amplifies in the first half of
* the next; its amplify phase pa runs 1.5 to 49 ns, the early pae to 45 ns, where MDAC2 samples.
* The stage is read at the end of its fourth amplify phase after init.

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

* input: the S/H's held output at zero, 200 Ohm a side
vdif dif 0 0
esp srcp 0 vol='v(vcm) + v(dif)/2'
esn srcn 0 vol='v(vcm) - v(dif)/2'
rsp srcp inp 200
rsn srcn inn 200

* phases, 0.2 ns edges
vups ups 0 pwl(0n 0 51.5n 0 51.7n 1 99n 1 99.2n 0 151.5n 0 151.7n 1 199n 1 199.2n 0 251.5n 0 251.7n 1 299n 1 299.2n 0 351.5n 0 351.7n 1 399n 1 399.2n 0 451.5n 0 451.7n 1 499n 1 499.2n 0)
vupse upse 0 pwl(0n 0 51.5n 0 51.7n 1 95n 1 95.2n 0 151.5n 0 151.7n 1 195n 1 195.2n 0 251.5n 0 251.7n 1 295n 1 295.2n 0 351.5n 0 351.7n 1 395n 1 395.2n 0 451.5n 0 451.7n 1 495n 1 495.2n 0)
vupa upa 0 pwl(0n 0 1.5n 0 1.7n 1 49n 1 49.2n 0 101.5n 0 101.7n 1 149n 1 149.2n 0 201.5n 0 201.7n 1 249n 1 249.2n 0 301.5n 0 301.7n 1 349n 1 349.2n 0 401.5n 0 401.7n 1 449n 1 449.2n 0 501.5n 0 501.7n 1 549n 1 549.2n 0)
vupae upae 0 pwl(0n 0 1.5n 0 1.7n 1 45n 1 45.2n 0 101.5n 0 101.7n 1 145n 1 145.2n 0 201.5n 0 201.7n 1 245n 1 245.2n 0 301.5n 0 301.7n 1 345n 1 345.2n 0 401.5n 0 401.7n 1 445n 1 445.2n 0 501.5n 0 501.7n 1 545n 1 545.2n 0)
* strobes: MDAC1's comparators 1.6 ns after pse falls, MDAC2's 1.6 ns after pae falls
vusa usa 0 pwl(0n 0 96.6n 0 96.8n 1 150.2n 1 150.4n 0 196.6n 0 196.8n 1 250.2n 1 250.4n 0 296.6n 0 296.8n 1 350.2n 1 350.4n 0 396.6n 0 396.8n 1 450.2n 1 450.4n 0 496.6n 0 496.8n 1 550.2n 1 550.4n 0)
vusb usb 0 pwl(0n 0 46.6n 0 46.8n 1 100.2n 1 100.4n 0 146.6n 0 146.8n 1 200.2n 1 200.4n 0 246.6n 0 246.8n 1 300.2n 1 300.4n 0 346.6n 0 346.8n 1 400.2n 1 400.4n 0 446.6n 0 446.8n 1 500.2n 1 500.4n 0 546.6n 0 546.8n 1 600.2n 1 600.4n 0)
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
save outp outn s1 s0
tran 0.1n 550n
let vres = v(outp) - v(outn)
* zero input: the middle DAC level, so the residue is twice the stage's input-referred offset
meas tran vr find vres at=544.9n
meas tran s1v find v(s1) at=544.9n
meas tran s0v find v(s0) at=544.9n
let mdac1_vos_mv = 1000*vr/2
let dec_mid = (s1v lt 0.6) * (s0v gt 0.6)
echo "mdac1_vos_mv = $&mdac1_vos_mv"
echo "dec_mid = $&dec_mid"
.endc
.end
