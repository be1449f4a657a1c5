* Clock generator: non-overlap, early phases, strobes, the late phases' extension against a comparator's
* decision behind its gate isolation, the amplify window, init length and power-down current
.include ../build/xschem/clkgen.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/dacsel.spice
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vgnd vss 0 0
vmid mid 0 0.6

* CLK 10 MHz, 0.5 ns edges through 50 Ohm; PD released at 120 ns, entered again at 620 ns
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 120n {vdd} 120.5n 0 620n 0 620.5n {vdd})
rpd pds pd 50

xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb cmpa cmpb init initb run pdb cko vdd vss clkgen

* loads: switch gates of the converter per phase line (tgate units 4u/0.5u NMOS, 8u/0.5u PMOS, CMFB and DAC
* switches), counted from the netlists with ~25 % added for MDAC1's larger switches; wiring is in clkgen
xl1 mid p1 mid vss sg13_lv_nmos w=200u l=0.5u ng=50
xl1b mid p1b mid vdd sg13_lv_pmos w=384u l=0.5u ng=48
xl1e mid p1e mid vss sg13_lv_nmos w=120u l=0.5u ng=30
xl1eb mid p1eb mid vdd sg13_lv_pmos w=240u l=0.5u ng=30
xl2 mid p2 mid vss sg13_lv_nmos w=168u l=0.5u ng=42
xl2b mid p2b mid vdd sg13_lv_pmos w=336u l=0.5u ng=42
xl2e mid p2e mid vss sg13_lv_nmos w=192u l=0.5u ng=48
xl2eb mid p2eb mid vdd sg13_lv_pmos w=384u l=0.5u ng=48
xli mid init mid vss sg13_lv_nmos w=160u l=0.5u ng=40
xlib mid initb mid vdd sg13_lv_pmos w=100u l=0.5u ng=25
* clock tree of the correction logic on CKO
ccko cko 0 150f
* strobes: comparator clock inputs (tail 3u/0.13u, four 0.5u/0.13u resets each); cmpa 4, cmpb 9
xlan vss cmpa vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xlap vdd cmpa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=16
xlbn vss cmpb vss vss sg13_lv_nmos w=27u l=0.13u ng=9
xlbp vdd cmpb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=36

* one reader on each strobe: StrongARM behind its 20 kOhm gate feed, +-2.5 mV at its input (1 mV beyond its
* +-0.8 mV hysteresis band and some), the sign alternating between strobes so that its held output flips every
* time; the stage output is ~200 Ohm
vcmi cmi 0 0.6
vdb dbp cmi pulse(-1.25m 1.25m 25n 0.2n 0.2n 99.8n 200n)
vda dap cmi pulse(-1.25m 1.25m 75n 0.2n 0.2n 99.8n 200n)
eb dbn cmi cmi dbp 1
ea dan cmi cmi dap 1
rbp dbp bp 200
rbn dbn bn 200
rap dap ap 200
ran dan an 200
xgbp bp gbp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgbn bn gbn vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgbr cmi gbr vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgbs cmi gbs vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgap ap gap vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgan an gan vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgar cmi gar vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xgas cmi gas vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xcb gbp gbn gbr gbs cmpb obp obn vdd vss strongarm
xca gap gan gar gas cmpa oap oan vdd vss strongarm
* DAC select of the stage that amplifies next (MDAC2 in p2 reads the cmpb decision), with its switch loads
xsel p2 obp obp up upb midl midb dn dnb vdd vss dacsel
xlu mid up mid vss sg13_lv_nmos w=16u l=0.5u ng=4
xlub mid upb mid vdd sg13_lv_pmos w=32u l=0.5u ng=4
xld mid dn mid vss sg13_lv_nmos w=16u l=0.5u ng=4
xldb mid dnb mid vdd sg13_lv_pmos w=32u l=0.5u ng=4
cup up 0 10f
cdn dn 0 10f
cob obp 0 10f
coa oap 0 10f
crun run 0 20f
cpdb pdb 0 50f

.control
set noaskquit
save v(vdd) v(clk) v(pd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(cmpa) v(cmpb) v(init) v(run)
+ v(cko) v(obp) v(obn) v(oap) v(oan) v(up) v(dn) i(vsup)
tran 20p 1000n
let vh = v(vdd)[0] / 2

* steady cycle: CLK falls at 450 ns, rises at 500 ns
meas tran t1f when v(p1)=$&vh fall=1 from=440n to=480n
meas tran t1ef when v(p1e)=$&vh fall=1 from=440n to=480n
meas tran t1bf when v(p1b)=$&vh rise=1 from=440n to=480n
meas tran t1ebf when v(p1eb)=$&vh rise=1 from=440n to=480n
meas tran t2r when v(p2)=$&vh rise=1 from=440n to=480n
meas tran t2er when v(p2e)=$&vh rise=1 from=440n to=480n
meas tran t2f when v(p2)=$&vh fall=1 from=490n to=530n
meas tran t2ef when v(p2e)=$&vh fall=1 from=490n to=530n
meas tran t2bf when v(p2b)=$&vh rise=1 from=490n to=530n
meas tran t2ebf when v(p2eb)=$&vh rise=1 from=490n to=530n
meas tran t1r when v(p1)=$&vh rise=1 from=490n to=530n
meas tran t1er when v(p1e)=$&vh rise=1 from=490n to=530n
meas tran tar when v(cmpa)=$&vh rise=1 from=490n to=530n
meas tran taf when v(cmpa)=$&vh fall=1 from=540n to=580n
meas tran t2er2 when v(p2e)=$&vh rise=1 from=540n to=580n
meas tran tbr when v(cmpb)=$&vh rise=1 from=440n to=480n
meas tran tbf when v(cmpb)=$&vh fall=1 from=490n to=530n

let nonoverlap_12_ns = 1e9 * (t2r - t1f)
let nonoverlap_21_ns = 1e9 * (t1r - t2f)
let nonoverlap_ns = nonoverlap_12_ns
if nonoverlap_21_ns < nonoverlap_ns
  let nonoverlap_ns = nonoverlap_21_ns
end
let p1e_lead_ns = 1e9 * (t1f - t1ef)
let p2e_lead_ns = 1e9 * (t2f - t2ef)
* the early pair must be off before the late pair starts to turn off
let early_margin_1_ns = 1e9 * (t1f - t1ebf)
let early_margin_2_ns = 1e9 * (t2f - t2ebf)
let late_pair_skew_1_ns = 1e9 * (t1bf - t1f)
let p1e_rise_after_p1_ns = 1e9 * (t1er - t1r)
let p2e_rise_after_p2_ns = 1e9 * (t2er - t2r)
let cmpa_after_p2e_ns = 1e9 * (tar - t2ef)
let cmpa_before_p2_ns = 1e9 * (t2f - tar)
let cmpa_fall_before_p2e_ns = 1e9 * (t2er2 - taf)
let cmpb_after_p1e_ns = 1e9 * (tbr - t1ef)
let cmpb_before_p1_ns = 1e9 * (t1f - tbr)
let cmpb_fall_before_p1e_ns = 1e9 * (t1er - tbf)
print nonoverlap_12_ns nonoverlap_21_ns nonoverlap_ns
print p1e_lead_ns p2e_lead_ns early_margin_1_ns early_margin_2_ns late_pair_skew_1_ns
print p1e_rise_after_p1_ns p2e_rise_after_p2_ns
print cmpa_after_p2e_ns cmpa_before_p2_ns cmpa_fall_before_p2e_ns
print cmpb_after_p1e_ns cmpb_before_p1_ns cmpb_fall_before_p1e_ns

* extension: decision (strobe to the reader's latch crossing) and the late phase's fall after it
let dob = v(obp) - v(obn)
let doa = v(oap) - v(oan)
meas tran dob_before find dob at=449n
meas tran dob_after find dob at=470n
meas tran tdb when dob=0 cross=1 from=450n to=470n
meas tran tda when doa=0 cross=1 from=500n to=520n
let decision_b_ns = 1e9 * (tdb - tbr)
let decision_a_ns = 1e9 * (tda - tar)
let extension_1_ns = 1e9 * (t1f - tbr)
let extension_2_ns = 1e9 * (t2f - tar)
let decision_margin_1_ns = 1e9 * (t1f - tdb)
let decision_margin_2_ns = 1e9 * (t2f - tda)
let decision_margin_ns = decision_margin_1_ns
if decision_margin_2_ns < decision_margin_ns
  let decision_margin_ns = decision_margin_2_ns
end
print decision_b_ns decision_a_ns extension_1_ns extension_2_ns decision_margin_1_ns decision_margin_2_ns decision_margin_ns
* amplify window: DAC select settled after p2 rises, to p2e falling (the readers' sample)
let sel = v(up) + v(dn)
meas tran tsel when sel=$&vh rise=1 from=450n to=480n
let dac_wait_ns = 1e9 * (tsel - t2r)
let amplify_window_ns = 1e9 * (t2ef - tsel)
print dac_wait_ns amplify_window_ns
* CKO follows p1
meas tran tckr when v(cko)=$&vh rise=1 from=490n to=530n
let cko_after_p1_ns = 1e9 * (tckr - t1r)
print cko_after_p1_ns

* release at 120 ns: first p1 at the next CLK rise, run one cycle later, init falls three cycles after the first p1
meas tran tp1first when v(p1)=$&vh rise=1 from=120n
meas tran trun when v(run)=$&vh rise=1 from=120n
meas tran tinit when v(init)=$&vh fall=1 from=120n
let release_to_p1_ns = 1e9 * (tp1first - 120.25e-9)
let run_after_release_ns = 1e9 * (trun - tp1first)
let init_after_release_ns = 1e9 * (tinit - tp1first)
print release_to_p1_ns run_after_release_ns init_after_release_ns

* power-down entry at 620 ns, in p1: phases stop at once (p1 after its extension), init rises
meas tran tpdp when v(p1)=$&vh fall=1 from=620n to=660n
meas tran tpdi when v(init)=$&vh rise=1 from=620n
let pd_entry_ns = 1e9 * (tpdp - 620.25e-9)
let pd_init_ns = 1e9 * (tpdi - 620.25e-9)
print pd_entry_ns pd_init_ns

* supply current: active over 300-600 ns, power-down with CLK running over 800-1000 ns
meas tran iact avg i(vsup) from=300n to=600n
meas tran ipd avg i(vsup) from=800n to=1000n
let active_current_ua = -1e6 * iact
let pd_current_ua = -1e6 * ipd
print active_current_ua pd_current_ua
.endc
.end
