* refgen: VREFP = 2 x VREF, VREFN = VREF, ladder taps

* pdb is not used inside
.subckt refgen vref pd pdb boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t60 t65 t70 t75 vdd vss
XC vref fa fa vrefn sd pd boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t65 t70 t75 vdd vss refgen_core
* t60 is the vcm node; a subcircuit cannot short two ports, so a 0.1 kOhm link joins them
XL t60 vcm vss rppd w=2u l=0.5u m=1 b=0
* estimated wire loads, 0.15 fF/um: sense node and start-up divider ~30 um, the link's end ~10 um
XWfa fa vss cparasitic c=4.5f
XWsd sd vss cparasitic c=4.5f
XWt60 t60 vss cparasitic c=1.5f
.ends

* Refamp A's input (fai), the output of its sense selector (fao) and refamp B's input (fbb) are ports, so that
* the loop-gain bench breaks exactly this circuit in either sense mode. Refamp A reads its divider sa through a
* switch that is closed whenever boost is low, and the capacitive divider sd while boost is high. sd is a port
* only so that the loop-gain bench can give it a DC level, which in the circuit its charge sets.
.subckt refgen_core vref fai fao fbb sd pd boost vbn vbp vrefp vrefn vcm vcmi t45 t50 t55 t65 t70 t75 vdd vss

* refamp A: VREFP from its own sense divider sa; refamp B: VREFN in unity feedback
* B's boost input is tied low. Boost adds ~8 dB of loop gain around the crossover; A reads the 1:1 divider sd
* meanwhile, so its crossover stays near 5.5 MHz, but B in unity feedback would cross at ~11 MHz with 47 deg at
* fast. Unboosted, VREFN still settles to 2 mV before VCM does.
XA vref fai vrefp pd boost vbn vbp vdd vss refamp
XB vref fbb vrefn pd vss vbn vbp vdd vss refamp

* start-up sense for refamp A
* While boost is high, A reads sd, a 1:1 capacitive divider of VREFP, instead of sa. Both caps start
* discharged from PD, so sd is VREFP/2 at once; sa alone is too soft for the input pair's coupling while
* VREFP ramps.
* The top cap is 2 % smaller: coupling from the input pair and the switches holds sd 1 % high with equal caps.
* The bottom cap is 9 fF short of 39 um square: the wire loads on sd and fa (XWsd, XWfa) make up the rest;
* without that, VREFP stood 1.5 mV high through boost and settled only at the hand-over to sa.
XSI boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSN boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1 sa boostb fao vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSW2 sd boost fao vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XST vrefp sd cap_cmim w=38.6u l=38.6u m=1
XSB sd vss cap_cmim w=38.9u l=38.9u m=1
XSR sd pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* Off device as a leak, so that sd does not float between wake-ups; any faster discharge would pull VREFP by mV.
XSL sd vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ladder, 16 x 2.5 kOhm, 50 mV a step, 20 uA at 0.8 V
* No cut switch: VREFP is clamped to vss in PD, so the ladder carries no current.
XR1 t05 vss vss rppd w=1u l=9.4u m=1 b=0
XR2 t10 t05 vss rppd w=1u l=9.4u m=1 b=0
XR3 t15 t10 vss rppd w=1u l=9.4u m=1 b=0
XR4 t20 t15 vss rppd w=1u l=9.4u m=1 b=0
XR5 t25 t20 vss rppd w=1u l=9.4u m=1 b=0
XR6 vcmi t25 vss rppd w=1u l=9.4u m=1 b=0
XR7 t35 vcmi vss rppd w=1u l=9.4u m=1 b=0
XR8 t40 t35 vss rppd w=1u l=9.4u m=1 b=0
XR9 t45 t40 vss rppd w=1u l=9.4u m=1 b=0
XR10 t50 t45 vss rppd w=1u l=9.4u m=1 b=0
XR11 t55 t50 vss rppd w=1u l=9.4u m=1 b=0
XR12 vcm t55 vss rppd w=1u l=9.4u m=1 b=0
XR13 t65 vcm vss rppd w=1u l=9.4u m=1 b=0
XR14 t70 t65 vss rppd w=1u l=9.4u m=1 b=0
XR15 t75 t70 vss rppd w=1u l=9.4u m=1 b=0
XR16 vrefp t75 vss rppd w=1u l=9.4u m=1 b=0

* sense divider of refamp A, 2 x 60 kOhm with 0.2 pF across each resistor
* Refamp A no longer senses the ladder, so the taps can carry decaps outside its loop. Its 6.7 uA adds to
* what refamp A sources (~0.7 mV of VREFP); 2 x 150 kOhm halved that but left a tail at the hand-over from
* sd that doubled the start-up. The caps keep the amplifier's input from adding a pole.
XDT vrefp sa vss rppd w=0.5e-6 l=112e-6 m=1 b=0
XDB sa vss vss rppd w=0.5e-6 l=112e-6 m=1 b=0
XFT vrefp sa cap_cmim w=11.5u l=11.5u m=1
XFB sa vss cap_cmim w=11.5u l=11.5u m=1

* extra bleed on VREFN, 4 units, 20 uA
* Both pass devices then carry ~50 uA (A: ladder 20 + bleed 30; B: bleed 30 + 20), the current that the
* refamp's second stage sets by construction, so neither amplifier needs an offset to hold its rail.
XBX vrefn vbn vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1

* VCM and VCMI precharge while boost is high and PD low
* In init every OTA output, summing node and CMFB cap is tied to VCM (20 to 22 pF), which the ladder (~8 kOhm
* at the VCM tap) charges with a time constant of ~200 ns. Two supply dividers hold VCM at VDD/2 and VCMI at
* VDD/4 instead and are cut when init ends; the ladder then moves VCM the last 60 mV or less (1.08 and 1.32 V)
* with only the taps' own load. They draw from VDD, so refamp A sees no load step when they let go.
XPI pdl pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNI pdl pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPE1 enb boost vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPE2 enb pdl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNE1 enb boost ne vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNE2 ne pdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPF en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNF en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* VCM: 2.5 kOhm each side, 240 uA, ~1.3 kOhm source; rail switches, so each sees the full supply as drive
XPM vmt enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
XRMT vmt vcm vss rppd w=2u l=18.8u m=1 b=0
XRMB vcm vmb vss rppd w=2u l=18.8u m=1 b=0
XNM vmb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* VCMI: 7.5 kOhm over 2.5 kOhm, 120 uA, ~1.9 kOhm source
XPC vct enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRC1 vct vc1 vss rppd w=2u l=18.8u m=1 b=0
XRC2 vc1 vc2 vss rppd w=2u l=18.8u m=1 b=0
XRC3 vc2 vcmi vss rppd w=2u l=18.8u m=1 b=0
XRCB vcmi vcb vss rppd w=2u l=18.8u m=1 b=0
XNC vcb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* tap decaps, 1 pF each: the comparators hold their gates while deciding, so only switch charge reaches the taps
XCT45 t45 vss cap_cmim w=25.8u l=25.8u m=1
XCT50 t50 vss cap_cmim w=25.8u l=25.8u m=1
XCT55 t55 vss cap_cmim w=25.8u l=25.8u m=1
XCT60 vcm vss cap_cmim w=25.8u l=25.8u m=1
XCT65 t65 vss cap_cmim w=25.8u l=25.8u m=1
XCT70 t70 vss cap_cmim w=25.8u l=25.8u m=1
XCT75 t75 vss cap_cmim w=25.8u l=25.8u m=1
XCTI vcmi vss cap_cmim w=25.8u l=25.8u m=1

* decaps, 4 x 5 pF each
XCP1 vrefp vss cap_cmim w=57.7u l=57.7u m=1
XCP2 vrefp vss cap_cmim w=57.7u l=57.7u m=1
XCP3 vrefp vss cap_cmim w=57.7u l=57.7u m=1
XCP4 vrefp vss cap_cmim w=57.7u l=57.7u m=1
XCN1 vrefn vss cap_cmim w=57.7u l=57.7u m=1
XCN2 vrefn vss cap_cmim w=57.7u l=57.7u m=1
XCN3 vrefn vss cap_cmim w=57.7u l=57.7u m=1
XCN4 vrefn vss cap_cmim w=57.7u l=57.7u m=1

* PD clamps
* Leakage of the pass devices would float the rails up in a long power-down.
XKP vrefp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XKN vrefn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* estimated wire loads at 0.15 fF/um, in the references and bias, ~375 x 80 um (0.030 mm2, mostly decaps); the
* ports carry what runs inside the block, the top level what runs to the other blocks
* VREFP and VREFN along their decaps to the ladder, divider and clamp: ~250 um
XWvp vrefp vss cparasitic c=37.5f
XWvn vrefn vss cparasitic c=37.5f
* taps to their decaps and the edge: ~40 um; vcm and vcmi also to their precharge dividers: ~60 um
XWt45 t45 vss cparasitic c=6f
XWt50 t50 vss cparasitic c=6f
XWt55 t55 vss cparasitic c=6f
XWt65 t65 vss cparasitic c=6f
XWt70 t70 vss cparasitic c=6f
XWt75 t75 vss cparasitic c=6f
XWvcm vcm vss cparasitic c=9f
XWvci vcmi vss cparasitic c=9f
* ladder nodes between resistor bodies: ~10 um
XWt05 t05 vss cparasitic c=1.5f
XWt10 t10 vss cparasitic c=1.5f
XWt15 t15 vss cparasitic c=1.5f
XWt20 t20 vss cparasitic c=1.5f
XWt25 t25 vss cparasitic c=1.5f
XWt35 t35 vss cparasitic c=1.5f
XWt40 t40 vss cparasitic c=1.5f
* sense divider: ~30 um
XWsa sa vss cparasitic c=4.5f
* inputs of both amplifiers: vref ~60 um, controls ~150 um, bias ~100 um
XWvr vref vss cparasitic c=9f
XWbst boost vss cparasitic c=22.5f
XWpd pd vss cparasitic c=22.5f
XWvbn vbn vss cparasitic c=15f
XWvbp vbp vss cparasitic c=15f
* start-up and precharge logic: ~10 um; enables to the precharge switches ~30 um; divider nodes ~15 um
XWbb boostb vss cparasitic c=1.5f
XWpl pdl vss cparasitic c=1.5f
XWne ne vss cparasitic c=1.5f
XWenb enb vss cparasitic c=4.5f
XWen en vss cparasitic c=4.5f
XWvmt vmt vss cparasitic c=2.25f
XWvmb vmb vss cparasitic c=2.25f
XWvct vct vss cparasitic c=2.25f
XWvc1 vc1 vss cparasitic c=2.25f
XWvc2 vc2 vss cparasitic c=2.25f
XWvcb vcb vss cparasitic c=2.25f
.ends
