* bias: unit mirror currents on vbn and vbp, and supply current in power-down
.param vdd=1.2
.options method=gear reltol=1e-4
.include ../build/xschem/bias.spice

vdd vdd 0 {vdd}
vss vss 0 0
* bench bias source with its 10 MOhm
iib vdd ibias 1u
rib vdd ibias 10meg
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
x1 ibias pd vbn vbp vdd vss bias

* unit loads at |Vds| = 0.3 and 0.6 V
vdn3 dn3 0 0.3
vdn6 dn6 0 0.6
vdp3 dp3 0 {vdd-0.3}
vdp6 dp6 0 {vdd-0.6}
XUN3 dn3 vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XUN6 dn6 vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XUP3 dp3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XUP6 dp6 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* line loads of the users
cvbn vbn 0 2p
cvbp vbp vdd 4p

.control
save vdd vbn vbp i(vdd) i(vdn3) i(vdn6) i(vdp3) i(vdp6) i(rib) i(iib)
tran 2n 4.5u
meas tran in3 avg i(vdn3) from=1.5u to=2u
meas tran in6 avg i(vdn6) from=1.5u to=2u
meas tran ip3 avg i(vdp3) from=1.5u to=2u
meas tran ip6 avg i(vdp6) from=1.5u to=2u
let iun_ua = -in6*1e6
let iun03_ua = -in3*1e6
let iup_ua = ip6*1e6
let iup03_ua = ip3*1e6
* bias current drawn: vdd source minus the unit loads' own currents
meas tran iact avg i(vdd) from=1.5u to=2u
meas tran ipd avg i(vdd) from=3.5u to=4.5u
meas tran iun_pd avg i(vdn6) from=3.5u to=4.5u
let bias_active_ua = (-iact - ip3 - ip6)*1e6
let pd_current_ua = -ipd*1e6
meas tran vbn_v find v(vbn) at=2u
meas tran vbp_v find v(vbp) at=2u
meas tran tn when v(vbn)=vbn_v*0.99 rise=1
meas tran vdd_v find v(vdd) at=2u
meas tran tp when v(vbp)='vbp_v+(vdd_v-vbp_v)*0.01' fall=1
let bias_wake_ns = (max(tn,tp)-0.5u)*1e9
print iun_ua iun03_ua iup_ua iup03_ua bias_active_ua pd_current_ua bias_wake_ns
.endc
.end
