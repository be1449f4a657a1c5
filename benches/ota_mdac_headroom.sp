Open-loop gain and NMOS-stack headroom of the MDAC2/MDAC3 amplifier across its output swing
.include ../build/xschem/ota_mdac.spice
.param vdd=1.2
.options reltol=1e-5 vntol=1e-7

* Bias and CMFB as in the offset bench: 5 uA diodes as in the bias block, and on the cmfb pin the charge
* balance of the switched-capacitor CMFB, vbp + (output CM - VCM). A DC servo (gain 10, through a 1e6 s
* low-pass) holds the differential output at vtgt, and is open at 1 Hz, where the AC run takes the open-loop
* differential gain. Levels: 0, +-0.2 V and +-0.4 V differential (each output at 0.6 +-0.1 or +-0.2 V), the
* last the residue's full scale. At each level the deck prints the gain in dB and vds - vdsat (PSP's vsat) of
* the NMOS cascodes (k) and drivers (d) of both sides, in mV, and vod_err_mv, the largest miss of the servo.

vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
ibpr vbpr 0 5u
xbpr vbpr vbpr vdd vdd sg13_lv_pmos w=4u l=1u ng=1

vtgt tgt 0 0
vac vac 0 dc 0 ac 1
eod od 0 outp outn 1
evx vxe 0 tgt od 10
rvx vxe vx 1meg
cvx vx 0 1
eip inp 0 vol='0.3 + (v(vx) + v(vac))/2'
ein inn 0 vol='0.3 - (v(vx) + v(vac))/2'
ecm cmfb 0 vol='v(vbpr) + (v(outp) + v(outn))/2 - 0.6'
x1 inp inn outp outn cmfb vbn vbp 0 0 vdd 0 ota_mdac

.control
set tags = ( m400 m200 0 p200 p400 )
let levs = vector(5)
let levs[0] = -0.4
let levs[1] = -0.2
let levs[2] = 0
let levs[3] = 0.2
let levs[4] = 0.4
let vod_err_mv = 0
let i = 0
foreach tag $tags
  let lev = levs[i]
  alter vtgt dc = $&lev
  op
  let vod = v(outp) - v(outn)
  let miss = 1000*abs(vod - lev)
  if miss > vod_err_mv
    let vod_err_mv = miss
  end
  let kp = 1000*@n.x1.xmk6p.nsg13_lv_nmos[vsat]
  let kn = 1000*@n.x1.xmk6n.nsg13_lv_nmos[vsat]
  let dp = 1000*@n.x1.xm6p.nsg13_lv_nmos[vsat]
  let dn = 1000*@n.x1.xm6n.nsg13_lv_nmos[vsat]
  let ocm = 1000*((v(outp) + v(outn))/2 - 0.6)
  let idd = -1e6*i(vdd)
  echo "k_margin_p_mv_$tag = $&kp"
  echo "k_margin_n_mv_$tag = $&kn"
  echo "d_margin_p_mv_$tag = $&dp"
  echo "d_margin_n_mv_$tag = $&dn"
  echo "out_cm_mv_$tag = $&ocm"
  echo "idd_ua_$tag = $&idd"
  ac lin 1 1 1
  let gain_db = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  echo "gain_db_$tag = $&gain_db"
  let i = i + 1
end
echo "vod_err_mv = $&vod_err_mv"
.endc
.end
