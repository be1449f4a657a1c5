Model noise of the S/H in p1: the noise that the sampling capacitors store (kT/C with the amplifier's share)
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_sh.spice
.include ../build/xschem/ota_mdac.spice
.include ../build/xschem/cmfb.spice
.param vdd=1.2
* rshunt (1 TOhm on every node) lets the operating point converge at slow
.options method=gear reltol=1e-4 rshunt=1e12

* The loops are closed: the zero sources at the amplifier gates and its cmfb pin (vt1p, vt1n, it1p, it1n,
* vc1, ic1; 0 V, 0 A, no AC) are where the stability benches cut them and inject nothing; vsrc, the input that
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

* The unity-feedback loop also has an all-off operating point, which init avoids in the converter.
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(a1p)=0.6 v(a1n)=0.6 v(b1p)=0.6 v(b1n)=0.6 v(ca1)=0.45 v(cb1)=0.45
+ v(xota1.o1p)=0.65 v(xota1.o1n)=0.65 v(xota1.cm1)=0.65 v(xota1.tail)=0.22 v(xota1.d1p)=0.36
+ v(xota1.d1n)=0.36 v(xota1.vcas1)=0.77 v(xota1.s2p)=0.14 v(xota1.s2n)=0.14 v(xota1.pdb)={vdd}

* S/H in p1: unity feedback, bottom plates on the bench source
vt1p b1p a1p dc 0 ac 0
vt1n b1n a1n dc 0 ac 0 180
it1p 0 b1p dc 0 ac 0
it1n 0 b1n dc 0 ac 0 180
vc1 cb1 ca1 dc 0 ac 0
ic1 0 cb1 dc 0 ac 0
xota1 b1n b1p o1p o1n cb1 vbn vbp 0 0 vdd 0 ota_sh
xcm1 o1p o1n vcm vbn ca1 vdd 0 0 vdd 0 vdd 0 cmfb
ecm1 dc1 0 vol='v(vbnr) + (v(o1p) + v(o1n))/2 - 0.6'
ldc1 dc1 ca1 1e9
rs1p src in1p 1k
cs1p in1p 0 1p
xcs1p1 a1p bp1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1p2 a1p bp1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1p3 a1p bp1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1p4 a1p bp1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi1p1 in1p bp1p vdd 0 vdd 0 tgate
xsi1p2 in1p bp1p vdd 0 vdd 0 tgate
xsi1p3 in1p bp1p vdd 0 vdd 0 tgate
xsi1p4 in1p bp1p vdd 0 vdd 0 tgate
xsi1p5 in1p bp1p vdd 0 vdd 0 tgate
xsf1p1 o1p a1p vdd 0 vdd 0 tgate
xsf1p2 o1p a1p vdd 0 vdd 0 tgate
xsf1p3 o1p a1p vdd 0 vdd 0 tgate
xsf1p4 o1p a1p vdd 0 vdd 0 tgate
xsf1p5 o1p a1p vdd 0 vdd 0 tgate
xsf1p6 o1p a1p vdd 0 vdd 0 tgate
xso1p1 bp1p o1p 0 vdd vdd 0 tgate
xso1p2 bp1p o1p 0 vdd vdd 0 tgate
xso1p3 bp1p o1p 0 vdd vdd 0 tgate
xsz1p1 a1p vcm 0 vdd vdd 0 tgate
xsy1p1 o1p vcm 0 vdd vdd 0 tgate
xsl1p1 o1p l1p 0 vdd vdd 0 tgate
xsl1p2 o1p l1p 0 vdd vdd 0 tgate
xsr1p1 l1p vcm vdd 0 vdd 0 tgate
xcl1p1 vcmi l1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1p2 vcmi l1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1p3 vcmi l1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1p4 vcmi l1p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcc1p o1p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
rs1n src in1n 1k
cs1n in1n 0 1p
xcs1n1 a1n bp1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1n2 a1n bp1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1n3 a1n bp1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs1n4 a1n bp1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi1n1 in1n bp1n vdd 0 vdd 0 tgate
xsi1n2 in1n bp1n vdd 0 vdd 0 tgate
xsi1n3 in1n bp1n vdd 0 vdd 0 tgate
xsi1n4 in1n bp1n vdd 0 vdd 0 tgate
xsi1n5 in1n bp1n vdd 0 vdd 0 tgate
xsf1n1 o1n a1n vdd 0 vdd 0 tgate
xsf1n2 o1n a1n vdd 0 vdd 0 tgate
xsf1n3 o1n a1n vdd 0 vdd 0 tgate
xsf1n4 o1n a1n vdd 0 vdd 0 tgate
xsf1n5 o1n a1n vdd 0 vdd 0 tgate
xsf1n6 o1n a1n vdd 0 vdd 0 tgate
xso1n1 bp1n o1n 0 vdd vdd 0 tgate
xso1n2 bp1n o1n 0 vdd vdd 0 tgate
xso1n3 bp1n o1n 0 vdd vdd 0 tgate
xsz1n1 a1n vcm 0 vdd vdd 0 tgate
xsy1n1 o1n vcm 0 vdd vdd 0 tgate
xsl1n1 o1n l1n 0 vdd vdd 0 tgate
xsl1n2 o1n l1n 0 vdd vdd 0 tgate
xsr1n1 l1n vcm vdd 0 vdd 0 tgate
xcl1n1 vcmi l1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1n2 vcmi l1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1n3 vcmi l1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcl1n4 vcmi l1n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcc1n o1n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1


* differential voltage across the sampling capacitors, which p1's end stores
eq1 q1 0 vol='v(bp1p) - v(a1p) - v(bp1n) + v(a1n)'

.control
alter @vsrc[acmag] = 1
noise v(q1) vsrc dec 20 1k 10g
setplot noise2
let total = onoise_total
echo "noise_point $&total"
.endc
.end
