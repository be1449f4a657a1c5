v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Input stage} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=h1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {PD header} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MT l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 160 0 1 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=h1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {10 units, ~45 uA tail} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M1 l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=o1p}
C {devices/lab_pin.sym} -20 320 0 1 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {18 um2 a side (0.73 mV); near weak inversion for gm} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M2 l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=o1n}
C {devices/lab_pin.sym} -20 480 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {matched to M1} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=ML1 l=0.8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=o1p}
C {devices/lab_pin.sym} -20 640 0 1 {name=l18 lab=cm1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=s1p}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {load, 16 um2, W/L 25: o1 ~0.1 V lower than at 6u/1.5u, for the pair and the NMOS stack; area for the offset} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=ML2 l=0.8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=o1n}
C {devices/lab_pin.sym} -20 800 0 1 {name=l22 lab=cm1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=s1n}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {matched to ML1} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RL1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l25 lab=s1p}
C {devices/lab_pin.sym} 0 990 0 0 {name=l26 lab=vss}
T {~6 kOhm: gm_load/gm_pair ~0.24, ~0.13 V drop} 90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RL2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l27 lab=s1n}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l28 lab=vss}
T {matched to RL1} 90 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RS1 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l29 lab=o1p}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l30 lab=cm1}
T {CM sense, ~150 kOhm; larger made the first-stage CM loop ring} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RS2 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l31 lab=o1n}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l32 lab=cm1}
T {matched to RS1} 90 1420 0 0 0.2 0.2 {}
T {Output stage} 480 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M6P l=0.8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l33 lab=k6p}
C {devices/lab_pin.sym} 500 0 0 1 {name=l34 lab=o1p}
C {devices/lab_pin.sym} 540 30 0 0 {name=l35 lab=s6p}
C {devices/lab_pin.sym} 540 0 0 0 {name=l36 lab=vss}
T {4 x ML1: 4 x the load current} 610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M6N l=0.8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l37 lab=k6n}
C {devices/lab_pin.sym} 500 160 0 1 {name=l38 lab=o1n}
C {devices/lab_pin.sym} 540 190 0 0 {name=l39 lab=s6n}
C {devices/lab_pin.sym} 540 160 0 0 {name=l40 lab=vss}
T {matched to M6P} 610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R6P w=4e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l41 lab=s6p}
C {devices/lab_pin.sym} 520 350 0 0 {name=l42 lab=vss}
T {RL1 / 4, so the mirror ratio holds} 610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=R6N w=4e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 450 0 0 {name=l43 lab=s6n}
C {devices/lab_pin.sym} 520 510 0 0 {name=l44 lab=vss}
T {matched to R6P} 610 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MK6P l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 500 640 0 1 {name=l46 lab=vcas2}
C {devices/lab_pin.sym} 540 670 0 0 {name=l47 lab=k6p}
C {devices/lab_pin.sym} 540 640 0 0 {name=l48 lab=vss}
T {cascode: output stage gain} 610 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MK6N l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 500 800 0 1 {name=l50 lab=vcas2}
C {devices/lab_pin.sym} 540 830 0 0 {name=l51 lab=k6n}
C {devices/lab_pin.sym} 540 800 0 0 {name=l52 lab=vss}
T {matched to MK6P} 610 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MH3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 990 0 0 {name=l53 lab=h3}
C {devices/lab_pin.sym} 500 960 0 1 {name=l54 lab=pd}
C {devices/lab_pin.sym} 540 930 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 540 960 0 0 {name=l56 lab=vdd}
T {PD header} 610 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MS2PA l=1u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l58 lab=cmfb}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l59 lab=h3}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l60 lab=vdd}
T {CM control, 9 of 20 units} 610 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MS2PB l=1u w=44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l63 lab=h3}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l64 lab=vdd}
T {fixed part, 11 units} 610 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MS2NA l=1u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l66 lab=cmfb}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l67 lab=h3}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l68 lab=vdd}
T {CM control} 610 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MS2NB l=1u w=44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l71 lab=h3}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l72 lab=vdd}
T {fixed part} 610 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1760 0 0 {name=RZP w=1e-6 l=37.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l73 lab=o1p}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l74 lab=zp}
T {nulling resistor ~10 kOhm: zero near the second pole; (Rz - 1/gm6) gm6 as with the 1.5u driver and 12 kOhm, so the loop crosses where it did} 610 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1920 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l75 lab=zp}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l76 lab=outp}
T {Miller 0.6 pF} 610 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=RZN w=1e-6 l=37.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l77 lab=o1n}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l78 lab=zn}
T {matched to RZP} 610 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2240 0 0 {name=CCN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l79 lab=zn}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l80 lab=outn}
T {matched to CCP} 610 2220 0 0 0.2 0.2 {}
T {Bias and power-down} 1000 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l81 lab=h2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l82 lab=pd}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l84 lab=vdd}
T {PD header} 1130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l85 lab=vcas2}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l87 lab=h2}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l88 lab=vdd}
T {unit, 5 uA} 1130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l89 lab=vcas2}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l90 lab=vcas2}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l91 lab=sd2}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l92 lab=vss}
T {cascode bias} 1130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RD2 w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l93 lab=sd2}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l94 lab=vss}
T {~29 kOhm: driver ~50 mV over its vdsat at 0.6 V out (typ); higher starves the cascode at 0.4 V out} 1130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l95 lab=o1p}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l96 lab=pd}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l98 lab=vss}
T {PD: output stage off} 1130 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l99 lab=o1n}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l100 lab=pd}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l103 lab=cm1}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l104 lab=pd}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l106 lab=vss}
T {PD: loads off} 1130 940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=init}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vss}
T {vbn and init are not used inside: the stage holds the amplifier off through pd during init} -400 260 0 0 0.2 0.2 {}
T {Estimated wire loads, 0.15 fF/um: 5 to 33 um a net; the stage loads the ports} 1500 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 1540 0 0 0 {name=Cw0 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l200 lab=o1p}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 120 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1540 90 0 0 {name=l202 lab=o1n}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 240 0 0 {name=Cw2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1540 210 0 0 {name=l204 lab=tail}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 360 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l206 lab=cm1}
C {devices/lab_pin.sym} 1540 390 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 480 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l208 lab=s1p}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 600 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 570 0 0 {name=l210 lab=s1n}
C {devices/lab_pin.sym} 1540 630 0 0 {name=l211 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 720 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 690 0 0 {name=l212 lab=s6p}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l213 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 840 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 810 0 0 {name=l214 lab=s6n}
C {devices/lab_pin.sym} 1540 870 0 0 {name=l215 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 960 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 930 0 0 {name=l216 lab=k6p}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l217 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1080 0 0 {name=Cw9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1050 0 0 {name=l218 lab=k6n}
C {devices/lab_pin.sym} 1540 1110 0 0 {name=l219 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1200 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1170 0 0 {name=l220 lab=zp}
C {devices/lab_pin.sym} 1540 1230 0 0 {name=l221 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1320 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1290 0 0 {name=l222 lab=zn}
C {devices/lab_pin.sym} 1540 1350 0 0 {name=l223 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1440 0 0 {name=Cw12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1410 0 0 {name=l224 lab=h1}
C {devices/lab_pin.sym} 1540 1470 0 0 {name=l225 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1560 0 0 {name=Cw13 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1530 0 0 {name=l226 lab=h3}
C {devices/lab_pin.sym} 1540 1590 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1680 0 0 {name=Cw14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1650 0 0 {name=l228 lab=vcas2}
C {devices/lab_pin.sym} 1540 1710 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1800 0 0 {name=Cw15 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1770 0 0 {name=l230 lab=h2}
C {devices/lab_pin.sym} 1540 1830 0 0 {name=l231 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1920 0 0 {name=Cw16 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 1540 1890 0 0 {name=l232 lab=sd2}
C {devices/lab_pin.sym} 1540 1950 0 0 {name=l233 lab=vss}
