Model noise of the S/H in p2: the differential output noise that MDAC1 samples at the end of the hold
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_sh.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.param vdd=1.2
* rshunt (1 TOhm on every node) lets the operating point converge at slow
.options method=gear reltol=1e-4 rshunt=1e12

* The loops are closed: the zero sources at the amplifier gates and its cmfb pin (vt2p, vt2n, it2p, it2n,
* vc2, ic2; 0 V, 0 A, no AC) are where the stability benches cut them and inject nothing; vsrc, the input that
* .noise needs, is the only AC source. The switches are held in one phase, so the switched-capacitor CMFB acts
* as a continuous capacitive divider. Nodes that only caps reach get their operating point through 1 GH
* inductors (open at the analysed frequencies): the summing nodes from their bias, the cmfb node from a source
* that gives the charge balance of the switched-capacitor CMFB, vbias + (output CM - VCM).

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
vsrc src 0 0.6

* S/H in p2: Cs flipped onto the outputs, MDAC1 sampling on them (its Cs and Cf, 8 units a side, with their
* top plates on MDAC1's own outputs, which sit near VCM while it stores its offset)
vt2p b2p a2p dc 0 ac 0
vt2n b2n a2n dc 0 ac 0 180
it2p 0 b2p dc 0 ac 0
it2n 0 b2n dc 0 ac 0 180
vc2 cb2 ca2 dc 0 ac 0
ic2 0 cb2 dc 0 ac 0
xota2 b2n b2p o2p o2n cb2 vbn vbp 0 0 vdd 0 ota_sh
xcm2 o2p o2n vcm vbn ca2 0 vdd vdd 0 0 vdd 0 cmfb
ecm2 dc2 0 vol='v(vbnr) + (v(o2p) + v(o2n))/2 - 0.6'
ldc2 dc2 ca2 1e9
ldt2p a2p vcm 1e9
rs2p src in2p 1k
cs2p in2p 0 1p
xcs2p1 a2p bp2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2p2 a2p bp2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2p3 a2p bp2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2p4 a2p bp2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi2p1 in2p bp2p 0 vdd vdd 0 tgate
xsi2p2 in2p bp2p 0 vdd vdd 0 tgate
xsi2p3 in2p bp2p 0 vdd vdd 0 tgate
xsi2p4 in2p bp2p 0 vdd vdd 0 tgate
xsi2p5 in2p bp2p 0 vdd vdd 0 tgate
xsf2p1 o2p a2p 0 vdd vdd 0 tgate
xsf2p2 o2p a2p 0 vdd vdd 0 tgate
xsf2p3 o2p a2p 0 vdd vdd 0 tgate
xsf2p4 o2p a2p 0 vdd vdd 0 tgate
xsf2p5 o2p a2p 0 vdd vdd 0 tgate
xsf2p6 o2p a2p 0 vdd vdd 0 tgate
xso2p1 bp2p o2p vdd 0 vdd 0 tgate
xso2p2 bp2p o2p vdd 0 vdd 0 tgate
xso2p3 bp2p o2p vdd 0 vdd 0 tgate
xsz2p1 a2p vcm 0 vdd vdd 0 tgate
xsy2p1 o2p vcm 0 vdd vdd 0 tgate
xsl2p1 o2p l2p vdd 0 vdd 0 tgate
xsl2p2 o2p l2p vdd 0 vdd 0 tgate
xsr2p1 l2p vcm 0 vdd vdd 0 tgate
xcl2p1 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p2 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p3 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p4 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p5 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p6 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p7 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2p8 vcm l2p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcc2p o2p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
ldt2n a2n vcm 1e9
rs2n src in2n 1k
cs2n in2n 0 1p
xcs2n1 a2n bp2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2n2 a2n bp2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2n3 a2n bp2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs2n4 a2n bp2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi2n1 in2n bp2n 0 vdd vdd 0 tgate
xsi2n2 in2n bp2n 0 vdd vdd 0 tgate
xsi2n3 in2n bp2n 0 vdd vdd 0 tgate
xsi2n4 in2n bp2n 0 vdd vdd 0 tgate
xsi2n5 in2n bp2n 0 vdd vdd 0 tgate
xsf2n1 o2n a2n 0 vdd vdd 0 tgate
xsf2n2 o2n a2n 0 vdd vdd 0 tgate
xsf2n3 o2n a2n 0 vdd vdd 0 tgate
xsf2n4 o2n a2n 0 vdd vdd 0 tgate
xsf2n5 o2n a2n 0 vdd vdd 0 tgate
xsf2n6 o2n a2n 0 vdd vdd 0 tgate
xso2n1 bp2n o2n vdd 0 vdd 0 tgate
xso2n2 bp2n o2n vdd 0 vdd 0 tgate
xso2n3 bp2n o2n vdd 0 vdd 0 tgate
xsz2n1 a2n vcm 0 vdd vdd 0 tgate
xsy2n1 o2n vcm 0 vdd vdd 0 tgate
xsl2n1 o2n l2n vdd 0 vdd 0 tgate
xsl2n2 o2n l2n vdd 0 vdd 0 tgate
xsr2n1 l2n vcm 0 vdd vdd 0 tgate
xcl2n1 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n2 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n3 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n4 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n5 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n6 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n7 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl2n8 vcm l2n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcc2n o2n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1


.control
alter @vsrc[acmag] = 1
noise v(o2p, o2n) vsrc dec 20 1k 10g
setplot noise2
let total = onoise_total
echo "noise_point $&total"
.endc
.end
