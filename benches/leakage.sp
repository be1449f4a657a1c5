* Off-state leakage per um of width, sg13_lv, full VDD across, gate leakage included (run at the fast corner)
.param vdd=1.2
.options method=gear reltol=1e-4

* NMOS: gate, source, bulk at vss, drain at vdd
vdn_s dns 0 {vdd}
vdn_l dnl 0 {vdd}
XNS dns 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XNL dnl 0 0 0 sg13_lv_nmos w=10u l=1u ng=1

* PMOS: gate, source, bulk at vdd, drain at vss
vsp_s sps 0 {vdd}
vsp_l spl 0 {vdd}
XPS 0 sps sps sps sg13_lv_pmos w=10u l=0.13u ng=1
XPL 0 spl spl spl sg13_lv_pmos w=10u l=1u ng=1

.control
op
let leak_n_na_per_um = -i(vdn_s)/10*1e9
let leak_n_l1u_na_per_um = -i(vdn_l)/10*1e9
let leak_p_na_per_um = -i(vsp_s)/10*1e9
let leak_p_l1u_na_per_um = -i(vsp_l)/10*1e9
print leak_n_na_per_um leak_n_l1u_na_per_um leak_p_na_per_um leak_p_l1u_na_per_um
.endc
.end
