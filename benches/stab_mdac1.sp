Loop gain of MDAC1 while amplifying and of its common-mode loop then
.include ../build/xschem/tgate.spice
.include ../build/xschem/ota_m1.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.param vdd=1.2
* rshunt (1 GOhm on every node) lets the operating point converge at slow (1 TOhm did not); at the
* crossovers every node is far below it
.options method=gear reltol=1e-4 rshunt=1e9

* Each loop is cut with Middlebrook's double injection (a series voltage source and a shunt current source,
* one AC run each), so the loading on both sides of the cut is kept. The differential cut is at the amplifier
* gates, the common-mode cut at its cmfb pin. The switches are held in one phase, so the switched-capacitor
* CMFB acts as a continuous capacitive divider. Nodes that only caps reach get their operating point through
* 1 GH inductors (open at the analysed frequencies): the summing nodes from the outputs, as
* sampling left them (which also closes the amplifier's DC loop), and the cmfb node from a source that gives
* the charge balance of the switched-capacitor CMFB, vbias + (output CM - VCM).
* mdac1_cut is spice/mdac1.spice with its amplifier's gates and cmfb pin brought out to the cut; nothing
* else differs, so every switch, capacitor and wire load of the block is in the loop. Keep it in step.

.subckt mdac1_cut inp inn outp outn ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn vcm vcmi t55 t65
+ vbn vbp pd s1 s0 vdd vss xp xn cmfb cutxp cutxn cutcm

* sampling caps, top plates on the summing nodes
Xcsp1 xp bsp cap_cmim w=8.1u l=8.1u
Xcsp2 xp bsp cap_cmim w=8.1u l=8.1u
Xcsp3 xp bsp cap_cmim w=8.1u l=8.1u
Xcsp4 xp bsp cap_cmim w=8.1u l=8.1u
Xcfp1 xp bfp cap_cmim w=8.1u l=8.1u
Xcfp2 xp bfp cap_cmim w=8.1u l=8.1u
Xcfp3 xp bfp cap_cmim w=8.1u l=8.1u
Xcfp4 xp bfp cap_cmim w=8.1u l=8.1u
Xcsn1 xn bsn cap_cmim w=8.1u l=8.1u
Xcsn2 xn bsn cap_cmim w=8.1u l=8.1u
Xcsn3 xn bsn cap_cmim w=8.1u l=8.1u
Xcsn4 xn bsn cap_cmim w=8.1u l=8.1u
Xcfn1 xn bfn cap_cmim w=8.1u l=8.1u
Xcfn2 xn bfn cap_cmim w=8.1u l=8.1u
Xcfn3 xn bfn cap_cmim w=8.1u l=8.1u
Xcfn4 xn bfn cap_cmim w=8.1u l=8.1u

* input sampling, late edge
Xsip inp bsp ps psb vdd vss tgate
Xfip inp bfp ps psb vdd vss tgate
Xsin inn bsn ps psb vdd vss tgate
Xfin inn bfn ps psb vdd vss tgate

* unity feedback while sampling, early edge
* Ten units a side: the switch and the 1.2 pF behind it make a pole inside the sampling loop, ~450 MHz at slow.
Xsfp1 outp xp pse pseb vdd vss tgate
Xsfp2 outp xp pse pseb vdd vss tgate
Xsfp3 outp xp pse pseb vdd vss tgate
Xsfp4 outp xp pse pseb vdd vss tgate
Xsfp5 outp xp pse pseb vdd vss tgate
Xsfp6 outp xp pse pseb vdd vss tgate
Xsfp7 outp xp pse pseb vdd vss tgate
Xsfp8 outp xp pse pseb vdd vss tgate
Xsfp9 outp xp pse pseb vdd vss tgate
Xsfp10 outp xp pse pseb vdd vss tgate
Xsfn1 outn xn pse pseb vdd vss tgate
Xsfn2 outn xn pse pseb vdd vss tgate
Xsfn3 outn xn pse pseb vdd vss tgate
Xsfn4 outn xn pse pseb vdd vss tgate
Xsfn5 outn xn pse pseb vdd vss tgate
Xsfn6 outn xn pse pseb vdd vss tgate
Xsfn7 outn xn pse pseb vdd vss tgate
Xsfn8 outn xn pse pseb vdd vss tgate
Xsfn9 outn xn pse pseb vdd vss tgate
Xsfn10 outn xn pse pseb vdd vss tgate
* Dummies, closed as the summing-node switch opens, take back part of the channel charge that it leaves on
* the summing nodes. That charge follows the node voltage, so it carries a copy of the stored offset: with no
* dummies 39 % of the amplifier's offset reached the stage's input. Five units cancel it fully, but their
* channels on the summing nodes slowed amplify settling at 38 ns from 0.17 % to 0.37 %; three leave ~16 %.
Xqp1 xp xp pseb pse vdd vss tgate
Xqp2 xp xp pseb pse vdd vss tgate
Xqp3 xp xp pseb pse vdd vss tgate
Xqn1 xn xn pseb pse vdd vss tgate
Xqn2 xn xn pseb pse vdd vss tgate
Xqn3 xn xn pseb pse vdd vss tgate

* flip-around feedback, three units for the amplify loop
Xfbp1 bfp outp pa pab vdd vss tgate
Xfbp2 bfp outp pa pab vdd vss tgate
Xfbp3 bfp outp pa pab vdd vss tgate
Xfbn1 bfn outn pa pab vdd vss tgate
Xfbn2 bfn outn pa pab vdd vss tgate
Xfbn3 bfn outn pa pab vdd vss tgate

* DAC: up connects p to VREFP and n to VREFN; two units a level
Xdup1 bsp vrefp up upb vdd vss tgate
Xdup2 bsp vrefp up upb vdd vss tgate
Xdmp1 bsp vcm mid midb vdd vss tgate
Xdmp2 bsp vcm mid midb vdd vss tgate
Xddp1 bsp vrefn dn dnb vdd vss tgate
Xddp2 bsp vrefn dn dnb vdd vss tgate
Xdun1 bsn vrefn up upb vdd vss tgate
Xdun2 bsn vrefn up upb vdd vss tgate
Xdmn1 bsn vcm mid midb vdd vss tgate
Xdmn2 bsn vcm mid midb vdd vss tgate
Xddn1 bsn vrefp dn dnb vdd vss tgate
Xddn2 bsn vrefp dn dnb vdd vss tgate
Xsel pa s1 s0 up upb mid midb dn dnb vdd vss dacsel

* init: outputs and summing nodes to VCM
* Never VCMI: the NMOS pair would sit below threshold and the unity loop would keep the all-zero state.
Xiop outp vcm init initb vdd vss tgate
Xion outn vcm init initb vdd vss tgate
Xixp xp vcm init initb vdd vss tgate
Xixn xn vcm init initb vdd vss tgate

* amplifier and its common-mode loop
* held off through init as well as PD, so it does not load the VCM tap that init ties it to
Xota cutxn cutxp outp outn cutcm vbn vbp init init vdd vss ota_m1
* The CM loop acts on the NMOS sinks, so its bias reference is vbn. Its capacitors refresh on the early
* phases, so a disturbance at the strobe, inside the extended phases, is not stored.
Xcm outp outn vcm vbn cmfb pae pse paeb pseb init vdd vss cmfb

* sub-ADC: thresholds at +0.1 V and -0.1 V differential
* Every comparator gate is fed through 20 kOhm, so at the strobe each gate draws its channel charge from
* its own capacitance. Without it the strobe kicked the shared taps by 200 mV while the stage input's CM
* fell, and the comparators read a 200 mV input as below +0.1 V.
Xcup gup gun rup run strobe s1 s1b vdd vss strongarm
Xrgup inp gup vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrgun inn gun vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrrup t65 rup vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrrun t55 run vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xclo glp gln rlp rln strobe s0 s0b vdd vss strongarm
Xrglp inp glp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrgln inn gln vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrrlp t55 rlp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
Xrrln t65 rln vss rppd w=0.5e-6 l=38e-6 m=1 b=0

* estimated wire loads
Xwxp xp vss cparasitic c=6f
Xwxn xn vss cparasitic c=6f
Xwbsp bsp vss cparasitic c=8f
Xwbsn bsn vss cparasitic c=8f
Xwbfp bfp vss cparasitic c=6f
Xwbfn bfn vss cparasitic c=6f
Xwop outp vss cparasitic c=12f
Xwon outn vss cparasitic c=12f
Xwcm cmfb vss cparasitic c=3f
Xwup up vss cparasitic c=3f
Xwupb upb vss cparasitic c=3f
Xwmid mid vss cparasitic c=3f
Xwmidb midb vss cparasitic c=3f
Xwdn dn vss cparasitic c=3f
Xwdnb dnb vss cparasitic c=3f
Xwgup gup vss cparasitic c=2f
Xwgun gun vss cparasitic c=2f
Xwrup rup vss cparasitic c=2f
Xwrun run vss cparasitic c=2f
Xwglp glp vss cparasitic c=2f
Xwgln gln vss cparasitic c=2f
Xwrlp rlp vss cparasitic c=2f
Xwrln rln vss cparasitic c=2f
Xws1 s1 vss cparasitic c=2f
Xws1b s1b vss cparasitic c=2f
Xws0 s0 vss cparasitic c=2f
Xws0b s0b vss cparasitic c=2f
Xwinp inp vss cparasitic c=6f
Xwinn inn vss cparasitic c=6f
* phase lines across the block's switches, beside the clock generator's own estimate
Xwps ps vss cparasitic c=5f
Xwpsb psb vss cparasitic c=5f
Xwpse pse vss cparasitic c=5f
Xwpseb pseb vss cparasitic c=5f
Xwpa pa vss cparasitic c=5f
Xwpab pab vss cparasitic c=5f
Xwpae pae vss cparasitic c=3f
Xwpaeb paeb vss cparasitic c=3f
Xwstb strobe vss cparasitic c=3f
Xwini init vss cparasitic c=3f
Xwinib initb vss cparasitic c=3f
.ends mdac1_cut

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* copy that only the operating-point sources read
ibnr vdd vbnr 5u
xbnr vbnr vbnr 0 0 sg13_lv_nmos w=1u l=1u ng=1
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vt55 t55 0 0.55
vt65 t65 0 0.65
* the S/H's held output, 200 Ohm a side
vsrc src 0 0.6
rsp src inp 200
rsn src inn 200

* the amplifier's nodes start near their working point
.nodeset v(oap)=0.6 v(oan)=0.6 v(aap)=0.6 v(aan)=0.6 v(abp)=0.6 v(abn)=0.6 v(caa)=0.42 v(cab)=0.42
+ v(xa.xota.o1p)={vdd-0.45} v(xa.xota.o1n)={vdd-0.45} v(xa.xota.cm1)={vdd-0.45} v(xa.xota.tail)=0.25
+ v(xa.xota.d1p)=0.42 v(xa.xota.d1n)=0.42 v(xa.xota.vcas1)=0.79 v(xa.xota.s2p)=0.15 v(xa.xota.s2n)=0.15
+ v(xa.xota.pdb)={vdd}
* the comparators are strobed, so the DAC takes one level: which one does not matter to the loop, as each
* is a source behind two switch units
.nodeset v(as1)=0 v(as0)={vdd} v(xa.s1b)={vdd} v(xa.s0b)=0

* MDAC1 amplifying: Cf on the output, Cs on the middle DAC level; MDAC2 samples the residue
vtap abp aap dc 0 ac 0
vtan abn aan dc 0 ac 0 180
itap 0 abp dc 0 ac 0
itan 0 abn dc 0 ac 0 180
vca cab caa dc 0 ac 0
ica 0 cab dc 0 ac 0
xa inp inn oap oan 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd vrefp vrefn vcm vcmi t55 t65 vbn vbp 0 as1 as0 vdd 0
+ aap aan caa abp abn cab mdac1_cut
ecma dca 0 vol='v(vbnr) + (v(oap) + v(oan))/2 - 0.6'
ldca dca caa 1e9
ldxap aap oap 1e9
ldxan aan oan 1e9
xlapls oap laps vdd 0 vdd 0 tgate
xlaplf oap lapf vdd 0 vdd 0 tgate
xlaplt lapt vcmi vdd 0 vdd 0 tgate
xlaplg lapt vcmi 0 vdd vdd 0 tgate
xlaplrs laps vcm 0 vdd vdd 0 tgate
xlaplrf lapf vcm 0 vdd vdd 0 tgate
xlapcs1 lapt laps cap_cmim w=8.1u l=8.1u
xlapcs2 lapt laps cap_cmim w=8.1u l=8.1u
xlapcf1 lapt lapf cap_cmim w=8.1u l=8.1u
xlapcf2 lapt lapf cap_cmim w=8.1u l=8.1u
xlapw oap 0 cparasitic c=10f
xlanls oan lans vdd 0 vdd 0 tgate
xlanlf oan lanf vdd 0 vdd 0 tgate
xlanlt lant vcmi vdd 0 vdd 0 tgate
xlanlg lant vcmi 0 vdd vdd 0 tgate
xlanlrs lans vcm 0 vdd vdd 0 tgate
xlanlrf lanf vcm 0 vdd vdd 0 tgate
xlancs1 lant lans cap_cmim w=8.1u l=8.1u
xlancs2 lant lans cap_cmim w=8.1u l=8.1u
xlancf1 lant lanf cap_cmim w=8.1u l=8.1u
xlancf2 lant lanf cap_cmim w=8.1u l=8.1u
xlanw oan 0 cparasitic c=10f
xlacu lagup lagun larup larun 0 lau laub vdd 0 strongarm
xlargup oap lagup 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlargun oan lagun 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlarrup t65 larup 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlarrun t55 larun 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlacl laglp lagln larlp larln 0 lal lalb vdd 0 strongarm
xlarglp oap laglp 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlargln oan lagln 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlarrlp t55 larlp 0 rppd w=0.5e-6 l=38e-6 m=1 b=0
xlarrln t65 larln 0 rppd w=0.5e-6 l=38e-6 m=1 b=0

.control
save all
let pm_min = 1000
let cm_min = 1000
op
echo "op_out_cm_v = $&v(oap)"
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
