* on-resistance of the unit transmission gate over 0.4 to 0.8 V
.param vdd=1.2
.options method=gear reltol=1e-4
.include ../build/xschem/tgate.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
va a 0 0.6
vb b a -1m
x1 a b en enb vdd vss tgate

.control
dc va 0.4 0.8 0.01
let ron = 1m/abs(i(vb))
let ron_max_ohm = vecmax(ron)
meas dc ron_04 find ron at=0.4
meas dc ron_06 find ron at=0.6
meas dc ron_08 find ron at=0.8
print ron_max_ohm
.endc
.end
