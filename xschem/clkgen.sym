v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 340 60 340 {}
L 4 -60 -20 -60 340 {}
L 4 60 -20 60 340 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
L 4 -80 20 -60 20 {}
T {pd} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=p1 dir=out}
L 4 60 0 80 0 {}
T {p1} 15 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=p1b dir=out}
L 4 60 20 80 20 {}
T {p1b} 15 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=p1e dir=out}
L 4 60 40 80 40 {}
T {p1e} 15 34 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=p1eb dir=out}
L 4 60 60 80 60 {}
T {p1eb} 15 54 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=p2 dir=out}
L 4 60 80 80 80 {}
T {p2} 15 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=p2b dir=out}
L 4 60 100 80 100 {}
T {p2b} 15 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=p2e dir=out}
L 4 60 120 80 120 {}
T {p2e} 15 114 0 0 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=p2eb dir=out}
L 4 60 140 80 140 {}
T {p2eb} 15 134 0 0 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=cmpa dir=out}
L 4 60 160 80 160 {}
T {cmpa} 15 154 0 0 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=cmpb dir=out}
L 4 60 180 80 180 {}
T {cmpb} 15 174 0 0 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=init dir=out}
L 4 60 200 80 200 {}
T {init} 15 194 0 0 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=initb dir=out}
L 4 60 220 80 220 {}
T {initb} 15 214 0 0 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=run dir=out}
L 4 60 240 80 240 {}
T {run} 15 234 0 0 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=pdb dir=out}
L 4 60 260 80 260 {}
T {pdb} 15 254 0 0 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=cko dir=out}
B 5 77.5 297.5 82.5 302.5 {name=vdd dir=inout}
L 4 60 280 80 280 {}
T {cko} 15 274 0 0 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=vss dir=inout}
L 4 60 300 80 300 {}
T {vdd} 15 294 0 0 0.15 0.15 {}
L 4 60 320 80 320 {}
T {vss} 15 314 0 0 0.15 0.15 {}
T {@symname} -30 345 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
