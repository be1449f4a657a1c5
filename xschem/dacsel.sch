v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=s1n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local complements: the DAC levels follow s1 and s0 alone, so they stay exclusive even while an SR latch shows both outputs high} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=s1n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=s1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=s0n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=s0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=s0n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=s0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=upb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=pa}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {NAND2, minimum: drives two switch gates} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=upb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=pa}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=nu}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=nu}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=s1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=up}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=upb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {inverter for the NMOS gates} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 lab=up}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=upb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l41 lab=dnb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=pa}
C {devices/lab_pin.sym} 420 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l45 lab=dnb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=s0n}
C {devices/lab_pin.sym} 620 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l49 lab=dnb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 lab=pa}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 lab=nd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l53 lab=nd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 lab=s0n}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l57 lab=dn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=dnb}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l61 lab=dn}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l62 lab=dnb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=midb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=pa}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {NAND3: middle level only when the decision is neither up nor down} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l69 lab=midb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=s0}
C {devices/lab_pin.sym} 220 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l73 lab=midb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=s1n}
C {devices/lab_pin.sym} 420 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l77 lab=midb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=pa}
C {devices/lab_pin.sym} 620 630 0 0 {name=l79 lab=nm1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l80 lab=vss}
T {stack of three, widened} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 lab=nm1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=s0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 lab=nm2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l85 lab=nm2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 lab=s1n}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l89 lab=mid}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 lab=midb}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l93 lab=mid}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=midb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l96 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=s1}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=s0}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=up}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=mid}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=midb}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -300 160 0 0 {name=p9 lab=dnb}
C {devices/iopin.sym} -300 180 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=vss}
T {DAC select of a 1.5-bit stage: each level's switch closes only in the amplify phase (pa)} -300 -100 0 0 0.25 0.25 {}
T {Decisions come from the comparators' SR latches; with pa low every DAC switch is open} -300 -130 0 0 0.25 0.25 {}
T {No estimated wire loads inside: the cell is also drawn in the S/H or MDAC1, whose LVS refuses a cparasitic. Its internal nets are a few um; the block that wires its ports loads them.} -300 -170 0 0 0.2 0.2 {}
