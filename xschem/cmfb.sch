v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sense} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=cmfb}
T {100 fF; with the gate load the CM gain is ~0.5} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CCN model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=cmfb}
C {tgate.sym} 0 320 0 0 {name=XI}
C {devices/lab_pin.sym} -60 320 0 1 {name=l5 lab=cmfb}
C {devices/lab_pin.sym} 60 320 0 0 {name=l6 lab=vbias}
C {devices/lab_pin.sym} 0 280 0 0 {name=l7 lab=init}
C {devices/lab_pin.sym} 0 360 0 0 {name=l8 lab=initb}
C {devices/lab_pin.sym} -40 300 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 40 340 0 0 {name=l10 lab=vss}
T {init: CC preset while the outputs sit at VCM} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l11 lab=initb}
C {devices/lab_pin.sym} -20 480 0 1 {name=l12 lab=init}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=vdd}
T {init inverter} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l15 lab=initb}
C {devices/lab_pin.sym} -20 640 0 1 {name=l16 lab=init}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l18 lab=vss}
T {Refreshed in p1} 480 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSAP model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19 lab=tAp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l20 lab=bAp}
T {50 fF} 610 -20 0 0 0.2 0.2 {}
C {tgate.sym} 520 160 0 0 {name=XAP1}
C {devices/lab_pin.sym} 460 160 0 1 {name=l21 lab=tAp}
C {devices/lab_pin.sym} 580 160 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 520 120 0 0 {name=l23 lab=p1}
C {devices/lab_pin.sym} 520 200 0 0 {name=l24 lab=p1b}
C {devices/lab_pin.sym} 480 140 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 560 180 0 0 {name=l26 lab=vss}
T {refresh to VCM - Vbias} 610 140 0 0 0.2 0.2 {}
C {tgate.sym} 520 320 0 0 {name=XAP2}
C {devices/lab_pin.sym} 460 320 0 1 {name=l27 lab=bAp}
C {devices/lab_pin.sym} 580 320 0 0 {name=l28 lab=vbias}
C {devices/lab_pin.sym} 520 280 0 0 {name=l29 lab=p1}
C {devices/lab_pin.sym} 520 360 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} 480 300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 560 340 0 0 {name=l32 lab=vss}
C {tgate.sym} 520 480 0 0 {name=XAP3}
C {devices/lab_pin.sym} 460 480 0 1 {name=l33 lab=tAp}
C {devices/lab_pin.sym} 580 480 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 520 440 0 0 {name=l35 lab=p2}
C {devices/lab_pin.sym} 520 520 0 0 {name=l36 lab=p2b}
C {devices/lab_pin.sym} 480 460 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 560 500 0 0 {name=l38 lab=vss}
T {share with CC} 610 460 0 0 0.2 0.2 {}
C {tgate.sym} 520 640 0 0 {name=XAP4}
C {devices/lab_pin.sym} 460 640 0 1 {name=l39 lab=bAp}
C {devices/lab_pin.sym} 580 640 0 0 {name=l40 lab=cmfb}
C {devices/lab_pin.sym} 520 600 0 0 {name=l41 lab=p2}
C {devices/lab_pin.sym} 520 680 0 0 {name=l42 lab=p2b}
C {devices/lab_pin.sym} 480 620 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 560 660 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CSAN model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l45 lab=tAn}
C {devices/lab_pin.sym} 520 830 0 0 {name=l46 lab=bAn}
C {tgate.sym} 520 960 0 0 {name=XAN1}
C {devices/lab_pin.sym} 460 960 0 1 {name=l47 lab=tAn}
C {devices/lab_pin.sym} 580 960 0 0 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 520 920 0 0 {name=l49 lab=p1}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l50 lab=p1b}
C {devices/lab_pin.sym} 480 940 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 560 980 0 0 {name=l52 lab=vss}
C {tgate.sym} 520 1120 0 0 {name=XAN2}
C {devices/lab_pin.sym} 460 1120 0 1 {name=l53 lab=bAn}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l54 lab=vbias}
C {devices/lab_pin.sym} 520 1080 0 0 {name=l55 lab=p1}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l56 lab=p1b}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 560 1140 0 0 {name=l58 lab=vss}
C {tgate.sym} 520 1280 0 0 {name=XAN3}
C {devices/lab_pin.sym} 460 1280 0 1 {name=l59 lab=tAn}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l60 lab=outn}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l61 lab=p2}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 480 1260 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l64 lab=vss}
C {tgate.sym} 520 1440 0 0 {name=XAN4}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l65 lab=bAn}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l66 lab=cmfb}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l67 lab=p2}
C {devices/lab_pin.sym} 520 1480 0 0 {name=l68 lab=p2b}
C {devices/lab_pin.sym} 480 1420 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 560 1460 0 0 {name=l70 lab=vss}
T {Refreshed in p2} 1000 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CSBP model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l71 lab=tBp}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l72 lab=bBp}
T {50 fF} 1130 -20 0 0 0.2 0.2 {}
C {tgate.sym} 1040 160 0 0 {name=XBP1}
C {devices/lab_pin.sym} 980 160 0 1 {name=l73 lab=tBp}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l75 lab=p2}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l76 lab=p2b}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l78 lab=vss}
T {refresh to VCM - Vbias} 1130 140 0 0 0.2 0.2 {}
C {tgate.sym} 1040 320 0 0 {name=XBP2}
C {devices/lab_pin.sym} 980 320 0 1 {name=l79 lab=bBp}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l80 lab=vbias}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l81 lab=p2}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l82 lab=p2b}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l84 lab=vss}
C {tgate.sym} 1040 480 0 0 {name=XBP3}
C {devices/lab_pin.sym} 980 480 0 1 {name=l85 lab=tBp}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l86 lab=outp}
C {devices/lab_pin.sym} 1040 440 0 0 {name=l87 lab=p1}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l88 lab=p1b}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l90 lab=vss}
T {share with CC} 1130 460 0 0 0.2 0.2 {}
C {tgate.sym} 1040 640 0 0 {name=XBP4}
C {devices/lab_pin.sym} 980 640 0 1 {name=l91 lab=bBp}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l92 lab=cmfb}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l93 lab=p1}
C {devices/lab_pin.sym} 1040 680 0 0 {name=l94 lab=p1b}
C {devices/lab_pin.sym} 1000 620 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CSBN model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l97 lab=tBn}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l98 lab=bBn}
C {tgate.sym} 1040 960 0 0 {name=XBN1}
C {devices/lab_pin.sym} 980 960 0 1 {name=l99 lab=tBn}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 1040 920 0 0 {name=l101 lab=p2}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l102 lab=p2b}
C {devices/lab_pin.sym} 1000 940 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l104 lab=vss}
C {tgate.sym} 1040 1120 0 0 {name=XBN2}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l105 lab=bBn}
C {devices/lab_pin.sym} 1100 1120 0 0 {name=l106 lab=vbias}
C {devices/lab_pin.sym} 1040 1080 0 0 {name=l107 lab=p2}
C {devices/lab_pin.sym} 1040 1160 0 0 {name=l108 lab=p2b}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1080 1140 0 0 {name=l110 lab=vss}
C {tgate.sym} 1040 1280 0 0 {name=XBN3}
C {devices/lab_pin.sym} 980 1280 0 1 {name=l111 lab=tBn}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l112 lab=outn}
C {devices/lab_pin.sym} 1040 1240 0 0 {name=l113 lab=p1}
C {devices/lab_pin.sym} 1040 1320 0 0 {name=l114 lab=p1b}
C {devices/lab_pin.sym} 1000 1260 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l116 lab=vss}
C {tgate.sym} 1040 1440 0 0 {name=XBN4}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l117 lab=bBn}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l118 lab=cmfb}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l119 lab=p1}
C {devices/lab_pin.sym} 1040 1480 0 0 {name=l120 lab=p1b}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l122 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vbias}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=p2b}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=init}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=vss}
T {No estimated wire loads inside: the cell is also drawn in the S/H or MDAC1, whose LVS refuses a cparasitic. Its internal nets are a few um; the block that wires its ports loads them.} -400 -200 0 0 0.2 0.2 {}
