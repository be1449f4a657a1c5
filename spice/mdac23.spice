* mdac23: 1.5-bit flip-around MDAC of stages 2 and 3, gain 2, Cs = Cf = 2 x 100 fF per side
* Phases: ps samples (bottom plates on the input), pse opens the top-plate switch one inverter earlier,
* pa amplifies (Cf flipped to the output, Cs to the DAC level). pae and pse are the unextended phases: the
* CMFB capacitors refresh on them, so a disturbance at the comparators' strobe, which comes before pa and ps
* end, is not stored. The comparators strobe on `strobe`.
.subckt mdac23 inp inn outp outn ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn vcm vcmi
+ t55 t65 vbn vbp pd s1 s0 vdd vss
Xsc inp inn outp outn xp xn cmfb ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn vcm vcmi
+ t55 t65 vbp s1 s0 vdd vss mdac23_sc
* held off through init as well as PD, so it does not load the VCM tap that init ties it to
Xota xn xp outp outn cmfb vbn vbp init init vdd vss ota_mdac
.ends mdac23

* Everything of the stage but its amplifier. It is a subcircuit of its own so that the stability benches
* can cut the loop at the amplifier's pins and keep the real network around it.
.subckt mdac23_sc inp inn outp outn xp xn cmfb ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn
+ vcm vcmi t55 t65 vbp s1 s0 vdd vss

* sampling caps, top plates on the summing nodes
Xcsp1 xp bsp cap_cmim w=8.1u l=8.1u
Xcsp2 xp bsp cap_cmim w=8.1u l=8.1u
Xcfp1 xp bfp cap_cmim w=8.1u l=8.1u
Xcfp2 xp bfp cap_cmim w=8.1u l=8.1u
Xcsn1 xn bsn cap_cmim w=8.1u l=8.1u
Xcsn2 xn bsn cap_cmim w=8.1u l=8.1u
Xcfn1 xn bfn cap_cmim w=8.1u l=8.1u
Xcfn2 xn bfn cap_cmim w=8.1u l=8.1u

* input sampling, late edge
Xsip inp bsp ps psb vdd vss tgate
Xfip inp bfp ps psb vdd vss tgate
Xsin inn bsn ps psb vdd vss tgate
Xfin inn bfn ps psb vdd vss tgate

* top plates to VCMI (right for the PMOS pair), early edge
Xtop xp vcmi pse pseb vdd vss tgate
Xton xn vcmi pse pseb vdd vss tgate

* flip-around feedback
Xfbp bfp outp pa pab vdd vss tgate
Xfbn bfn outn pa pab vdd vss tgate

* DAC: up connects p to VREFP and n to VREFN
Xdup bsp vrefp up upb vdd vss tgate
Xdmp bsp vcm mid midb vdd vss tgate
Xddp bsp vrefn dn dnb vdd vss tgate
Xdun bsn vrefn up upb vdd vss tgate
Xdmn bsn vcm mid midb vdd vss tgate
Xddn bsn vrefp dn dnb vdd vss tgate
Xsel pa s1 s0 up upb mid midb dn dnb vdd vss dacsel

* outputs held together while sampling, so no residue is remembered
Xrst outp outn ps psb vdd vss tgate

* init: outputs to VCM, summing nodes to VCMI
Xiop outp vcm init initb vdd vss tgate
Xion outn vcm init initb vdd vss tgate
Xixp xp vcmi init initb vdd vss tgate
Xixn xn vcmi init initb vdd vss tgate

* common-mode loop on the unextended phases; it acts on the PMOS sources, so its bias reference is vbp
Xcm outp outn vcm vbp cmfb pae pse paeb pseb init vdd vss cmfb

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

* estimated wire loads at 0.15 fF/um (Metal2/3 over substrate, a track each side), in a stage of ~125 x 200 um
* (0.025 mm2); the stage's ports carry what runs inside it, the top level what runs between blocks.
* vbn and pd reach nothing inside the stage. The comparators', DAC select's and CMFB's own nets (a few um)
* carry none: those cells are also drawn, in MDAC1 and the S/H, whose LVS refuses a cparasitic.
* summing nodes, plates and outputs: ~40, 60, 40 and 80 um
Xwxp xp vss cparasitic c=6f
Xwxn xn vss cparasitic c=6f
Xwbsp bsp vss cparasitic c=9f
Xwbsn bsn vss cparasitic c=9f
Xwbfp bfp vss cparasitic c=6f
Xwbfn bfn vss cparasitic c=6f
Xwop outp vss cparasitic c=12f
Xwon outn vss cparasitic c=12f
* inputs, to four switches and two gate feeds: ~100 um
Xwip inp vss cparasitic c=15f
Xwin inn vss cparasitic c=15f
* CMFB to the amplifier: ~40 um
Xwcm cmfb vss cparasitic c=6f
* comparator gate feeds: ~15 um
Xwgup gup vss cparasitic c=2.25f
Xwgun gun vss cparasitic c=2.25f
Xwglp glp vss cparasitic c=2.25f
Xwgln gln vss cparasitic c=2.25f
Xwrup rup vss cparasitic c=2.25f
Xwrun run vss cparasitic c=2.25f
Xwrlp rlp vss cparasitic c=2.25f
Xwrln rln vss cparasitic c=2.25f
* DAC selects: ~20 um
Xwup up vss cparasitic c=3f
Xwupb upb vss cparasitic c=3f
Xwmid mid vss cparasitic c=3f
Xwmidb midb vss cparasitic c=3f
Xwdn dn vss cparasitic c=3f
Xwdnb dnb vss cparasitic c=3f
* decisions to the select and the stage's edge: ~30 um; unused complements ~5 um
Xws1 s1 vss cparasitic c=4.5f
Xws0 s0 vss cparasitic c=4.5f
Xws1b s1b vss cparasitic c=0.75f
Xws0b s0b vss cparasitic c=0.75f
* references and bias inside the stage: DAC and top-plate levels ~40 um, vcm ~80 um, taps ~40 um, vbp ~40 um
Xwvrp vrefp vss cparasitic c=6f
Xwvrn vrefn vss cparasitic c=6f
Xwvcm vcm vss cparasitic c=12f
Xwvci vcmi vss cparasitic c=6f
Xwt55 t55 vss cparasitic c=6f
Xwt65 t65 vss cparasitic c=6f
Xwvbp vbp vss cparasitic c=6f
* phase lines across the stage: ~120 um; the CMFB's and the comparators' ~60 um; init to every init switch ~100 um
Xwps ps vss cparasitic c=18f
Xwpsb psb vss cparasitic c=18f
Xwpse pse vss cparasitic c=18f
Xwpseb pseb vss cparasitic c=18f
Xwpa pa vss cparasitic c=18f
Xwpab pab vss cparasitic c=18f
Xwpae pae vss cparasitic c=9f
Xwpaeb paeb vss cparasitic c=9f
Xwstb strobe vss cparasitic c=9f
Xwini init vss cparasitic c=15f
Xwinb initb vss cparasitic c=15f
.ends mdac23_sc
