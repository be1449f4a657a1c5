DC input-referred offset of the MDAC2/MDAC3 amplifier in unity differential feedback
.include ../build/xschem/ota_mdac.spice
.param vdd=1.2

* The amplifier sits in a DC servo: its gates follow its own differential output around VCMI (0.3 V), so the
* differential output settles at the input-referred offset; the cmfb pin gets the charge balance of the
* switched-capacitor CMFB, vbp + (output CM - VCM). Bias comes from a 5 uA diode as in the bias block.

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
ibpr vbpr 0 5u
xbpr vbpr vbpr vdd vdd sg13_lv_pmos w=4u l=1u ng=1

eip inp 0 vol='0.3 - (v(outp) - v(outn))/2'
ein inn 0 vol='0.3 + (v(outp) - v(outn))/2'
ecm cmfb 0 vol='v(vbpr) + (v(outp) + v(outn))/2 - 0.6'
x1 inp inn outp outn cmfb vbn vbp 0 0 vdd 0 ota_mdac

.control
op
let vos_mv = 1000*(v(outp) - v(outn))
let vocm = (v(outp) + v(outn))/2
let idd_ua = -1e6*i(vdd)
print vos_mv
print vocm
print idd_ua
echo "offset_mv = $&vos_mv"
.endc
.end
