v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clk high evaluates, low resets, no static current. ol falls first when inp+refn > inn+refp.} -300 -260 0 0 0.25 0.25 {}
T {Mid-scale comparator. The reference pair is a quarter of the signal pair, so its mismatch adds only 25 % to the variance; the cell compares (inp-inn) with (refp-refn)/4 and is used with refp = refn only.} -300 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=clkd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {tail 2u for the larger pair} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M1 l=1.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=xl}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 lab=gip}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {signal pair 19 um2} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=1.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=xl}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=grn}
C {devices/lab_pin.sym} 740 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {reference pair a quarter: valid only for refp = refn} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M2 l=1.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=xr}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 lab=gin}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {matches M1} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M4 l=1.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 lab=xr}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 lab=grp}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vss}
T {matches M3} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 lab=ol}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 lab=or}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l23 lab=xl}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {latch NMOS 3 um2} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=M6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 lab=or}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 lab=ol}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l27 lab=xr}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=M7 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l30 lab=or}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l31 lab=ol}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd}
T {latch PMOS} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=M8 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l34 lab=ol}
C {devices/lab_pin.sym} 220 390 0 0 {name=l35 lab=or}
C {devices/lab_pin.sym} 220 360 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 440 360 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 480 390 0 0 {name=l39 lab=ol}
C {devices/lab_pin.sym} 480 360 0 0 {name=l40 lab=vdd}
T {reset} 400 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 700 360 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 740 390 0 0 {name=l43 lab=or}
C {devices/lab_pin.sym} 740 360 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 360 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 960 360 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l47 lab=xl}
C {devices/lab_pin.sym} 1000 360 0 0 {name=l48 lab=vdd}
T {reset of xl xr, no memory} 920 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 360 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l51 lab=xr}
C {devices/lab_pin.sym} 1260 360 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l54 lab=ol}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l56 lab=vdd}
T {SR latch holds between strobes} 1440 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 360 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 360 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 2040 390 0 0 {name=l63 lab=sp}
C {devices/lab_pin.sym} 2040 360 0 0 {name=l64 lab=vss}
T {ol on the grounded device: its load must not depend on the held state} 1960 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 0 {name=l65 lab=sp}
C {devices/lab_pin.sym} 180 620 0 0 {name=l66 lab=ol}
C {devices/lab_pin.sym} 220 650 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 620 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 620 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 590 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 440 620 0 0 {name=l70 lab=or}
C {devices/lab_pin.sym} 480 650 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 480 620 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 590 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 740 650 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 740 620 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 620 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 960 620 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l79 lab=sn}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 620 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 590 0 0 {name=l81 lab=sn}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l82 lab=or}
C {devices/lab_pin.sym} 1260 650 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1260 620 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MCI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l85 lab=clkb}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l88 lab=vss}
T {switch drive} 1440 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 620 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l91 lab=clkb}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 620 0 0 {name=MSinpn l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 590 0 0 {name=l93 lab=inp}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l94 lab=clkb}
C {devices/lab_pin.sym} 2040 650 0 0 {name=l95 lab=gip}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l96 lab=vss}
T {gate held while deciding: the gate charge comes back at reset, so the feed never carries it; L 0.5u to conduct mid-rail at slow} 1960 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MSinpp l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l97 lab=inp}
C {devices/lab_pin.sym} 180 880 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 220 910 0 0 {name=l99 lab=gip}
C {devices/lab_pin.sym} 220 880 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=MSinnn l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 0 {name=l101 lab=inn}
C {devices/lab_pin.sym} 440 880 0 0 {name=l102 lab=clkb}
C {devices/lab_pin.sym} 480 910 0 0 {name=l103 lab=gin}
C {devices/lab_pin.sym} 480 880 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=MSinnp l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 0 {name=l105 lab=inn}
C {devices/lab_pin.sym} 700 880 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 740 910 0 0 {name=l107 lab=gin}
C {devices/lab_pin.sym} 740 880 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=MSrefpn l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l109 lab=refp}
C {devices/lab_pin.sym} 960 880 0 0 {name=l110 lab=clkb}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l111 lab=grp}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=MSrefpp l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l113 lab=refp}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l115 lab=grp}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MSrefnn l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l117 lab=refn}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l118 lab=clkb}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l119 lab=grn}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 880 0 0 {name=MSrefnp l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l121 lab=refn}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 1780 910 0 0 {name=l123 lab=grn}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2020 880 0 0 {name=CHip model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l125 lab=gip}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l126 lab=vss}
T {hold caps ~4 x each pair gate, 600 and 150 fF} 1960 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1140 0 0 {name=CHin model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l127 lab=gin}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1140 0 0 {name=CHrp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1110 0 0 {name=l129 lab=grp}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1140 0 0 {name=CHrn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l131 lab=grn}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l132 lab=vss}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -300 -20 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -300 20 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=vss}
T {Estimated wire loads, 0.15 fF/um} 2400 -120 0 0 0.35 0.35 {}
T {pair drains, tail: ~8 um (larger pair)} 2400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=Cw0 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=lw0 lab=xl}
C {devices/lab_pin.sym} 2400 30 0 0 {name=lw1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=Cw1 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=lw2 lab=xr}
C {devices/lab_pin.sym} 2520 30 0 0 {name=lw3 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 0 0 0 {name=Cw2 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=lw4 lab=tail}
C {devices/lab_pin.sym} 2640 30 0 0 {name=lw5 lab=vss}
T {latch: ~8 um} 2400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 160 0 0 {name=Cw3 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 130 0 0 {name=lw6 lab=ol}
C {devices/lab_pin.sym} 2400 190 0 0 {name=lw7 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 160 0 0 {name=Cw4 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=lw8 lab=or}
C {devices/lab_pin.sym} 2520 190 0 0 {name=lw9 lab=vss}
T {SR latch stacks: ~3 um} 2400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 320 0 0 {name=Cw5 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 2400 290 0 0 {name=lw10 lab=sp}
C {devices/lab_pin.sym} 2400 350 0 0 {name=lw11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 320 0 0 {name=Cw6 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 0 {name=lw12 lab=sn}
C {devices/lab_pin.sym} 2520 350 0 0 {name=lw13 lab=vss}
T {held gates, switch to hold cap and pair: ~12 um} 2400 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=Cw7 model=cparasitic C=1.8f spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 0 0 {name=lw14 lab=gip}
C {devices/lab_pin.sym} 2400 510 0 0 {name=lw15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 480 0 0 {name=Cw8 model=cparasitic C=1.8f spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 0 {name=lw16 lab=gin}
C {devices/lab_pin.sym} 2520 510 0 0 {name=lw17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 480 0 0 {name=Cw9 model=cparasitic C=1.8f spiceprefix=X}
C {devices/lab_pin.sym} 2640 450 0 0 {name=lw18 lab=grp}
C {devices/lab_pin.sym} 2640 510 0 0 {name=lw19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 480 0 0 {name=Cw10 model=cparasitic C=1.8f spiceprefix=X}
C {devices/lab_pin.sym} 2760 450 0 0 {name=lw20 lab=grn}
C {devices/lab_pin.sym} 2760 510 0 0 {name=lw21 lab=vss}
T {switch drive: ~20 um} 2400 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 640 0 0 {name=Cw11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2400 610 0 0 {name=lw22 lab=clkb}
C {devices/lab_pin.sym} 2400 670 0 0 {name=lw23 lab=vss}
T {Internal nets only; the block that wires the ports loads them.} 2400 -80 0 0 0.2 0.2 {}
T {tail drive: ~8 um} 2520 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 640 0 0 {name=Cw12 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 0 {name=lw24 lab=clkd}
C {devices/lab_pin.sym} 2520 670 0 0 {name=lw25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MCI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l1041 lab=clkd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l1042 lab=clkb}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l1043 lab=vss}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l1044 lab=vss}
T {tail drive, one inverter after clkb: the pair conducts only once the NMOS isolation halves are open} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1400 0 0 {name=MCP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l1045 lab=vdd}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l1046 lab=clkb}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l1047 lab=clkd}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l1048 lab=vdd}
