* mdac1: first 1.5-bit flip-around MDAC, gain 2, Cs = Cf = 4 x 100 fF per side, offset stored while sampling
* Phases: ps samples (bottom plates on the input), with the OTA in unity feedback (summing nodes on its own
* outputs), so Cs and Cf store the input less VCM and the OTA's offset; pse opens the summing-node switch one
* inverter earlier. pa amplifies (Cf flipped to the output, Cs to the DAC level). pae and pse are the early
* (unextended) phases; the comparators strobe on `strobe`.
.subckt mdac1 inp inn outp outn ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn vcm vcmi t55 t65
+ vbn vbp pd s1 s0 vdd vss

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
Xota xn xp outp outn cmfb vbn vbp init init vdd vss ota_m1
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

.ends mdac1
