v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Long L only: 0.13 um devices are nearly off mid-rail at ss, 1.08 V, -20 C} -200 -260 0 0 0.25 0.25 {}
T {L=0.5u: lower Vth than 0.2u (reverse short-channel effect); unit Ron <= 3.6 kOhm over 0.4 to 0.8 V at ss, 1.08 V, -20 C} -200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {Every net is a port: its wire load is the parent's (estimated in a schematic block, extracted in a drawn one)} -200 -340 0 0 0.25 0.25 {}
