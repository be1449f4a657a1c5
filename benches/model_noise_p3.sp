Model noise of MDAC1 in amplify: the differential output noise that MDAC2 samples at the end of the window
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/cmfb.spice
.param vdd=1.2
* rshunt (1 TOhm on every node) lets the operating point converge at slow
.options method=gear reltol=1e-4 rshunt=1e12

* The switches are held in the amplify phase (Cf flipped onto the outputs, Cs on the middle DAC level, VCM), so
* the switched-capacitor CMFB acts as a continuous capacitive divider. Nodes that only caps reach get their
* operating point through 1 GH inductors (open at the analysed frequencies): the summing nodes from VCM, where
* the sampling phase leaves them, and the cmfb node from a source that gives the charge balance of the
* switched-capacitor CMFB, vbias + (output CM - VCM). The DAC level sets no noise of its own here: the
* references are ideal.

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
rs3p src in3p 1k
rs3n src in3n 1k

* MDAC1 in amplify, its four Cs and four Cf units a side; off switches kept for their capacitance. MDAC2
* samples on its outputs (two Cs and two Cf units a side, top plates on VCMI).
xota3 x3n x3p o3p o3n ca3 vbn vbp 0 0 vdd 0 ota_m1
xcm3 o3p o3n vcm vbn ca3 vdd 0 0 vdd 0 vdd 0 cmfb
ecm3 dc3 0 vol='v(vbnr) + (v(o3p) + v(o3n))/2 - 0.6'
ldc3 dc3 ca3 1e9
ldt3p x3p vcm 1e9
xcs3p1 x3p bs3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3p2 x3p bs3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3p3 x3p bs3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3p4 x3p bs3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3p1 x3p bf3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3p2 x3p bf3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3p3 x3p bf3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3p4 x3p bf3p cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi3p1 in3p bs3p 0 vdd vdd 0 tgate
xfi3p1 in3p bf3p 0 vdd vdd 0 tgate
xsf3p1 o3p x3p 0 vdd vdd 0 tgate
xsf3p2 o3p x3p 0 vdd vdd 0 tgate
xsf3p3 o3p x3p 0 vdd vdd 0 tgate
xsf3p4 o3p x3p 0 vdd vdd 0 tgate
xsf3p5 o3p x3p 0 vdd vdd 0 tgate
xsf3p6 o3p x3p 0 vdd vdd 0 tgate
xsf3p7 o3p x3p 0 vdd vdd 0 tgate
xsf3p8 o3p x3p 0 vdd vdd 0 tgate
xsf3p9 o3p x3p 0 vdd vdd 0 tgate
xsf3p10 o3p x3p 0 vdd vdd 0 tgate
xq3p1 x3p x3p vdd 0 vdd 0 tgate
xq3p2 x3p x3p vdd 0 vdd 0 tgate
xq3p3 x3p x3p vdd 0 vdd 0 tgate
xfb3p1 bf3p o3p vdd 0 vdd 0 tgate
xfb3p2 bf3p o3p vdd 0 vdd 0 tgate
xfb3p3 bf3p o3p vdd 0 vdd 0 tgate
xdu3p1 bs3p vrefp 0 vdd vdd 0 tgate
xdu3p2 bs3p vrefp 0 vdd vdd 0 tgate
xdm3p1 bs3p vcm vdd 0 vdd 0 tgate
xdm3p2 bs3p vcm vdd 0 vdd 0 tgate
xdd3p1 bs3p vrefn 0 vdd vdd 0 tgate
xdd3p2 bs3p vrefn 0 vdd vdd 0 tgate
xio3p o3p vcm 0 vdd vdd 0 tgate
xix3p x3p vcm 0 vdd vdd 0 tgate
xc2sp1 x2p b2sp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2sp2 x2p b2sp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2fp1 x2p b2fp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2fp2 x2p b2fp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xs2sp o3p b2sp vdd 0 vdd 0 tgate
xs2fp o3p b2fp vdd 0 vdd 0 tgate
xt2p x2p vcmi vdd 0 vdd 0 tgate
xcc3p o3p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
ldt3n x3n vcm 1e9
xcs3n1 x3n bs3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3n2 x3n bs3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3n3 x3n bs3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcs3n4 x3n bs3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3n1 x3n bf3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3n2 x3n bf3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3n3 x3n bf3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcf3n4 x3n bf3n cap_cmim w=8.1e-6 l=8.1e-6 m=1
xsi3n1 in3n bs3n 0 vdd vdd 0 tgate
xfi3n1 in3n bf3n 0 vdd vdd 0 tgate
xsf3n1 o3n x3n 0 vdd vdd 0 tgate
xsf3n2 o3n x3n 0 vdd vdd 0 tgate
xsf3n3 o3n x3n 0 vdd vdd 0 tgate
xsf3n4 o3n x3n 0 vdd vdd 0 tgate
xsf3n5 o3n x3n 0 vdd vdd 0 tgate
xsf3n6 o3n x3n 0 vdd vdd 0 tgate
xsf3n7 o3n x3n 0 vdd vdd 0 tgate
xsf3n8 o3n x3n 0 vdd vdd 0 tgate
xsf3n9 o3n x3n 0 vdd vdd 0 tgate
xsf3n10 o3n x3n 0 vdd vdd 0 tgate
xq3n1 x3n x3n vdd 0 vdd 0 tgate
xq3n2 x3n x3n vdd 0 vdd 0 tgate
xq3n3 x3n x3n vdd 0 vdd 0 tgate
xfb3n1 bf3n o3n vdd 0 vdd 0 tgate
xfb3n2 bf3n o3n vdd 0 vdd 0 tgate
xfb3n3 bf3n o3n vdd 0 vdd 0 tgate
xdu3n1 bs3n vrefn 0 vdd vdd 0 tgate
xdu3n2 bs3n vrefn 0 vdd vdd 0 tgate
xdm3n1 bs3n vcm vdd 0 vdd 0 tgate
xdm3n2 bs3n vcm vdd 0 vdd 0 tgate
xdd3n1 bs3n vrefp 0 vdd vdd 0 tgate
xdd3n2 bs3n vrefp 0 vdd vdd 0 tgate
xio3n o3n vcm 0 vdd vdd 0 tgate
xix3n x3n vcm 0 vdd vdd 0 tgate
xc2sn1 x2n b2sn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2sn2 x2n b2sn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2fn1 x2n b2fn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xc2fn2 x2n b2fn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xs2sn o3n b2sn vdd 0 vdd 0 tgate
xs2fn o3n b2fn vdd 0 vdd 0 tgate
xt2n x2n vcmi vdd 0 vdd 0 tgate
xcc3n o3n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

.control
alter @vsrc[acmag] = 1
noise v(o3p, o3n) vsrc dec 20 1k 10g
setplot noise2
let total = onoise_total
echo "noise_point $&total"
.endc
.end
