v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -600 -260 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -600 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 20 0 2 0 {name=l10 lab=vss}
T {ibias diode, stays on in PD; L=4u: at L=1u DIBL between 0.25 and 0.6 V Vds made the mirror 20 % high} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=34u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l11 lab=nsw1}
C {devices/lab_pin.sym} 20 230 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 20 200 2 0 {name=l14 lab=vss}
T {x17 nominal, 1.08 uA (bench 10 MOhm adds 0.08) to 20 uA with DIBL} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l15 lab=nsw2}
C {devices/lab_pin.sym} 420 230 2 0 {name=l16 lab=nsw1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l17 lab=pdb}
C {devices/lab_pin.sym} 420 200 2 0 {name=l18 lab=vss}
T {stacked cut; short L leaks less than 1 um} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 420 30 2 0 {name=l20 lab=nsw2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=pdb}
C {devices/lab_pin.sym} 420 0 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 30 2 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 820 0 2 0 {name=l26 lab=vdd}
T {vbp diode, four units at 20 uA: line slews at 20 uA on wake-up} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l29 lab=pdb}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l30 lab=vdd}
T {vbp to vdd in PD} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l32 lab=psw1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l34 lab=vdd}
T {four units, 20 uA} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l35 lab=psw1}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l36 lab=psw2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l38 lab=vdd}
T {stacked cut} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l39 lab=psw2}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l46 lab=vss}
T {vbn diode, four units at 20 uA} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l50 lab=vss}
T {vbn to vss in PD} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l52 lab=pdb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l54 lab=vdd}
T {local pd inverter} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l55 lab=pdb}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 630 2 0 {name=l60 lab=kx}
C {devices/lab_pin.sym} -20 600 0 0 {name=l61 lab=pd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l62 lab=vdd}
T {start-up: kick node k high while vbn is low} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MKP2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l63 lab=kx}
C {devices/lab_pin.sym} 20 830 2 0 {name=l64 lab=k}
C {devices/lab_pin.sym} -20 800 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l66 lab=vdd}
T {weak pull-up, about 2 uA at typ} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MKN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 2 0 {name=l67 lab=k}
C {devices/lab_pin.sym} 420 830 2 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 420 800 2 0 {name=l70 lab=vss}
T {k falls once vbn nears its level} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MKN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 2 0 {name=l71 lab=k}
C {devices/lab_pin.sym} 420 630 2 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l73 lab=pd}
C {devices/lab_pin.sym} 420 600 2 0 {name=l74 lab=vss}
T {k low in PD} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MKF l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 630 2 0 {name=l76 lab=ibias}
C {devices/lab_pin.sym} 780 600 0 0 {name=l77 lab=k}
C {devices/lab_pin.sym} 820 600 2 0 {name=l78 lab=vss}
T {follower charges the ibias node; long L bounds the overshoot at fast} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MKV l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 lab=k}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l82 lab=vss}
T {pulls vbp down, about 0.1 mA} 1260 590 0 0 0.2 0.2 {}
T {The kick ends by itself when vbn comes up, so it draws nothing once the lines are settled. Without IBIAS it still starts the lines.} 0 900 0 0 0.2 0.2 {}
T {Estimated wire loads, 0.15 fF/um} 1900 -120 0 0 0.35 0.35 {}
T {pdb to the cut switches: ~15 um} 1900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=Cw0 model=cparasitic C=2.25f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=lw0 lab=pdb}
C {devices/lab_pin.sym} 1900 30 0 0 {name=lw1 lab=vss}
T {stack nodes: ~3 um} 1900 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 160 0 0 {name=Cw1 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 1900 130 0 0 {name=lw2 lab=nsw1}
C {devices/lab_pin.sym} 1900 190 0 0 {name=lw3 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 160 0 0 {name=Cw2 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=lw4 lab=nsw2}
C {devices/lab_pin.sym} 2020 190 0 0 {name=lw5 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 160 0 0 {name=Cw3 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 2140 130 0 0 {name=lw6 lab=psw1}
C {devices/lab_pin.sym} 2140 190 0 0 {name=lw7 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 160 0 0 {name=Cw4 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 2260 130 0 0 {name=lw8 lab=psw2}
C {devices/lab_pin.sym} 2260 190 0 0 {name=lw9 lab=vss}
T {kick-start: ~5 um} 1900 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 320 0 0 {name=Cw5 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 1900 290 0 0 {name=lw10 lab=k}
C {devices/lab_pin.sym} 1900 350 0 0 {name=lw11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 320 0 0 {name=Cw6 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=lw12 lab=kx}
C {devices/lab_pin.sym} 2020 350 0 0 {name=lw13 lab=vss}
T {Internal nets only; the block that wires the ports loads them.} 1900 -80 0 0 0.2 0.2 {}
