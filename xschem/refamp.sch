v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -800 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -800 -360 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -800 -340 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -800 -320 0 0 {name=p5 lab=boost}
C {devices/ipin.sym} -800 -300 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -800 -280 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -800 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -800 -240 0 0 {name=p9 lab=vss}
T {boost (init) lowers the degeneration; the pass device gives the start-up drive} -800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -630 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -570 2 0 {name=l2 lab=pdb}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} -380 -600 2 0 {name=l4 lab=vdd}
T {local pd inverter} -340 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -450 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -480 2 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} -380 -420 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} -380 -450 2 0 {name=l8 lab=vss}
T {} -340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MT1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l10 lab=s1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l12 lab=vdd}
T {split tail, two units each, 10 uA} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MT2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 -570 2 0 {name=l14 lab=s2}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 620 -600 2 0 {name=l16 lab=vdd}
T {} 660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -450 0 0 {name=RD w=0.5u l=86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -480 2 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 300 -420 2 0 {name=l18 lab=s2}
T {degeneration ~46 kOhm: gm 1/4, so Cc is small and slew = 20 uA / Cc} 360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l20 lab=m1d}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l22 lab=s1}
T {pair, weak inversion, well on source for headroom at 1.08 V} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 2 0 {name=l23 lab=s2}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l24 lab=a}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l26 lab=s2}
T {} 660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RC2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 2 0 {name=l27 lab=m1d}
C {devices/lab_pin.sym} 0 -70 2 0 {name=l28 lab=n1}
T {matches the drop of RC: pair drains at equal voltage (no systematic offset)} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RC w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -130 2 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 600 -70 2 0 {name=l30 lab=g}
T {~10 kOhm x 10 uA biases the cascodes 0.1 V above g} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l31 lab=n1}
C {devices/lab_pin.sym} 20 130 2 0 {name=l32 lab=x4}
C {devices/lab_pin.sym} -20 100 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 20 100 2 0 {name=l34 lab=vss}
T {cascodes, low-voltage: n1 rests at g} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 2 0 {name=l35 lab=g}
C {devices/lab_pin.sym} 620 130 2 0 {name=l36 lab=x3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 620 100 2 0 {name=l38 lab=vss}
T {} 660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l39 lab=x4}
C {devices/lab_pin.sym} 20 330 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l41 lab=g}
C {devices/lab_pin.sym} 20 300 2 0 {name=l42 lab=vss}
T {mirror} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 2 0 {name=l43 lab=x3}
C {devices/lab_pin.sym} 620 330 2 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 lab=g}
C {devices/lab_pin.sym} 620 300 2 0 {name=l46 lab=vss}
T {} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MG l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l48 lab=sg}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l50 lab=vss}
T {1/2 of M3 at the g level: 5 uA, pass 50 uA by construction} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=ML l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l51 lab=sg}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l54 lab=vss}
T {limit, 12 units: pass current <= ~0.6 mA at start-up} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MD l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l56 lab=pg}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l57 lab=pg}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l58 lab=vdd}
T {pass gate set by this diode} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 2 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l61 lab=pg}
C {devices/lab_pin.sym} 1820 -300 2 0 {name=l62 lab=vdd}
T {pass device, 10 x MD} 1860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MB l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 2 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 1820 130 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1820 100 2 0 {name=l66 lab=vss}
T {bleed, 6 units, 30 uA} 1860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=CC model=cap_cmim w=27.5u l=27.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 2 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 2400 -270 2 0 {name=l68 lab=g}
T {Cc 1.1 pF into the mirror diode node: out up pulls n1 down (negative, no RHP zero)} 2460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RN w=0.5u l=79u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l70 lab=nrn}
T {~42 kOhm lead: damps the Cc loop} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=CN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 2 0 {name=l71 lab=nrn}
C {devices/lab_pin.sym} 2400 230 2 0 {name=l72 lab=vss}
T {0.38 pF sets the Cc loop crossover} 2460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1820 -670 2 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l75 lab=pdb}
C {devices/lab_pin.sym} 1820 -700 2 0 {name=l76 lab=vdd}
T {pg to vdd in PD: pass off} 1860 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l77 lab=n1}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l79 lab=pd}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l80 lab=vss}
T {n1 to vss in PD: MG off} 1860 390 0 0 0.2 0.2 {}
T {Tail off in PD through vbp, bleed and limit through vbn.} -800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -900 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -930 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -380 -870 2 0 {name=l82 lab=boostb}
C {devices/lab_pin.sym} -420 -900 0 0 {name=l83 lab=boost}
C {devices/lab_pin.sym} -380 -900 2 0 {name=l84 lab=vdd}
T {boost inverter} -340 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -750 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -780 2 0 {name=l85 lab=boostb}
C {devices/lab_pin.sym} -380 -720 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -420 -750 0 0 {name=l87 lab=boost}
C {devices/lab_pin.sym} -380 -750 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 2 0 {name=l89 lab=s1}
C {devices/lab_pin.sym} 320 -770 2 0 {name=l90 lab=s1b}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l91 lab=boostb}
C {devices/lab_pin.sym} 320 -800 2 0 {name=l92 lab=vdd}
T {boost: RDB across RD} 360 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -800 0 0 {name=RDB w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -830 2 0 {name=l93 lab=s1b}
C {devices/lab_pin.sym} 700 -770 2 0 {name=l94 lab=s2}
T {~5.5 kOhm: pair Gm x4.5 while boost is high, for a faster start-up loop; no current flows in it at balance, so releasing it moves nothing} 760 -810 0 0 0.2 0.2 {}
T {Estimated wire loads, 0.15 fF/um} 2900 -120 0 0 0.35 0.35 {}
T {pair sources across RD: ~20 um} 2900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=Cw0 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=lw0 lab=s1}
C {devices/lab_pin.sym} 2900 30 0 0 {name=lw1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 0 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=lw2 lab=s2}
C {devices/lab_pin.sym} 3020 30 0 0 {name=lw3 lab=vss}
T {pair drains to RC, RC2: ~15 um} 2900 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 160 0 0 {name=Cw2 model=cparasitic C=2.25f spiceprefix=X}
C {devices/lab_pin.sym} 2900 130 0 0 {name=lw4 lab=m1d}
C {devices/lab_pin.sym} 2900 190 0 0 {name=lw5 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 160 0 0 {name=Cw3 model=cparasitic C=2.25f spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=lw6 lab=a}
C {devices/lab_pin.sym} 3020 190 0 0 {name=lw7 lab=vss}
T {mirror and Cc nodes: ~20 um} 2900 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 320 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2900 290 0 0 {name=lw8 lab=n1}
C {devices/lab_pin.sym} 2900 350 0 0 {name=lw9 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 320 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 0 {name=lw10 lab=g}
C {devices/lab_pin.sym} 3020 350 0 0 {name=lw11 lab=vss}
T {pass gate: ~20 um} 2900 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 480 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2900 450 0 0 {name=lw12 lab=pg}
C {devices/lab_pin.sym} 2900 510 0 0 {name=lw13 lab=vss}
T {stack and filter nodes: ~5 um} 2900 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 640 0 0 {name=Cw7 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 2900 610 0 0 {name=lw14 lab=x3}
C {devices/lab_pin.sym} 2900 670 0 0 {name=lw15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 640 0 0 {name=Cw8 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 3020 610 0 0 {name=lw16 lab=x4}
C {devices/lab_pin.sym} 3020 670 0 0 {name=lw17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3140 640 0 0 {name=Cw9 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 3140 610 0 0 {name=lw18 lab=sg}
C {devices/lab_pin.sym} 3140 670 0 0 {name=lw19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3260 640 0 0 {name=Cw10 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 3260 610 0 0 {name=lw20 lab=nrn}
C {devices/lab_pin.sym} 3260 670 0 0 {name=lw21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3380 640 0 0 {name=Cw11 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 3380 610 0 0 {name=lw22 lab=s1b}
C {devices/lab_pin.sym} 3380 670 0 0 {name=lw23 lab=vss}
T {local inverters: ~10 um} 2900 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 800 0 0 {name=Cw12 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 2900 770 0 0 {name=lw24 lab=pdb}
C {devices/lab_pin.sym} 2900 830 0 0 {name=lw25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 800 0 0 {name=Cw13 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=lw26 lab=boostb}
C {devices/lab_pin.sym} 3020 830 0 0 {name=lw27 lab=vss}
T {Internal nets only; the block that wires the ports loads them.} 2900 -80 0 0 0.2 0.2 {}
