v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Input stage} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=foot1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {16 units, 80 uA tail; keeps >= 0.15 V at slow} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MF1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=foot1}
C {devices/lab_pin.sym} -20 160 0 1 {name=l6 lab=pdb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {PD footer} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=d1p}
C {devices/lab_pin.sym} -20 320 0 1 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {L = 1 um, Vth ~0.3 V; 1.7 uA/um, gm/Id ~15} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=d1n}
C {devices/lab_pin.sym} -20 480 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {matched to M1} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MC1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=o1n}
C {devices/lab_pin.sym} -20 640 0 1 {name=l18 lab=vcas1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=d1p}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {cascode, NMOS ro is low} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MC2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=o1p}
C {devices/lab_pin.sym} -20 800 0 1 {name=l22 lab=vcas1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=d1n}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {matched to MC1} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=ML1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=o1n}
C {devices/lab_pin.sym} -20 960 0 1 {name=l26 lab=cm1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vdd}
T {weak inversion: Vsg ~0.45 V keeps the cascode in saturation at slow} 90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=ML2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l29 lab=o1p}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l30 lab=cm1}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdd}
T {matched to ML1} 90 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RS1 w=0.5e-6 l=144.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l33 lab=o1n}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l34 lab=cm1}
T {CM sense, ~75 kOhm: loads act as diodes for CM only; at 150 kOhm the extracted cm1 node cost the CM loop 13 deg} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RS2 w=0.5e-6 l=144.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l35 lab=o1p}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l36 lab=cm1}
T {matched to RS1} 90 1420 0 0 0.2 0.2 {}
T {Output stage} 480 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M6P l=0.5u w=130u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 500 0 0 1 {name=l38 lab=o1n}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l40 lab=vdd}
T {3.25 x ML1: 130 uA, gm ~2 mS for the output pole} 610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M6N l=0.5u w=130u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 500 160 0 1 {name=l42 lab=o1p}
C {devices/lab_pin.sym} 540 130 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 160 0 0 {name=l44 lab=vdd}
T {matched to M6P} 610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MK2P l=0.5u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 500 320 0 1 {name=l46 lab=vcas2}
C {devices/lab_pin.sym} 540 350 0 0 {name=l47 lab=s2p}
C {devices/lab_pin.sym} 540 320 0 0 {name=l48 lab=vss}
T {sink cascode: output stage gain} 610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MK2N l=0.5u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 500 480 0 1 {name=l50 lab=vcas2}
C {devices/lab_pin.sym} 540 510 0 0 {name=l51 lab=s2n}
C {devices/lab_pin.sym} 540 480 0 0 {name=l52 lab=vss}
T {matched to MK2P} 610 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MS2P l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l53 lab=s2p}
C {devices/lab_pin.sym} 500 640 0 1 {name=l54 lab=cmfb}
C {devices/lab_pin.sym} 540 670 0 0 {name=l55 lab=foot2}
C {devices/lab_pin.sym} 540 640 0 0 {name=l56 lab=vss}
T {24 units, all on the CM loop; 8 % under M6 for the lower Vds and DIBL} 610 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MS2N l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l57 lab=s2n}
C {devices/lab_pin.sym} 500 800 0 1 {name=l58 lab=cmfb}
C {devices/lab_pin.sym} 540 830 0 0 {name=l59 lab=foot2}
C {devices/lab_pin.sym} 540 800 0 0 {name=l60 lab=vss}
T {matched to MS2P} 610 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MF2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l61 lab=foot2}
C {devices/lab_pin.sym} 500 960 0 1 {name=l62 lab=pdb}
C {devices/lab_pin.sym} 540 990 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 540 960 0 0 {name=l64 lab=vss}
T {PD footer, < 20 mV at 260 uA} 610 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1120 0 0 {name=RZP w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l65 lab=o1n}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l66 lab=zp}
T {nulling resistor ~1.9 kOhm > 1/gm6: LHP zero near the output pole} 610 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1280 0 0 {name=CCP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l67 lab=zp}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l68 lab=outp}
T {Miller 1.2 pF: GBW ~75 MHz} 610 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1440 0 0 {name=RZN w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l69 lab=o1p}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l70 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CCN model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l71 lab=zn}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l72 lab=outn}
T {Bias and power-down} 1000 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l73 lab=pdb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l74 lab=pd}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l76 lab=vdd}
T {PD inverter} 1130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MNI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l77 lab=pdb}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l78 lab=pd}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l81 lab=h1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l82 lab=pd}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l84 lab=vdd}
T {PD header} 1130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l85 lab=vcas1}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l87 lab=h1}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l88 lab=vdd}
T {unit, 5 uA} 1130 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MD1 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l89 lab=vcas1}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l90 lab=vcas1}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l92 lab=vss}
T {rides on the tail: the pair keeps ~0.15 V over the input CM} 1130 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l93 lab=h2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l94 lab=pd}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l96 lab=vdd}
T {PD header} 1130 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l97 lab=vcas2}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l99 lab=h2}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l100 lab=vdd}
T {unit, 5 uA} 1130 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l101 lab=vcas2}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l102 lab=vcas2}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l104 lab=vss}
T {sets ~0.15 V across the sinks} 1130 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l105 lab=o1n}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l108 lab=vdd}
T {PD: output stage off} 1130 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l109 lab=o1p}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l110 lab=pdb}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l113 lab=cm1}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l114 lab=pdb}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l116 lab=vdd}
T {PD: loads off} 1130 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MBL1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l201 lab=o1n}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l203 lab=foot1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l204 lab=vss}
T {~2.5 uA bleed: with the pair starved the output stage still sources ~8 uA, so the amplifier can't rest with its outputs low} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MBL2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l205 lab=o1p}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l206 lab=vbn}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l207 lab=foot1}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l208 lab=vss}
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
