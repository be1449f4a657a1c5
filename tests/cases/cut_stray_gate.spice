* the amplifier with one finger of the pair off the tail, for tests/test_cut.py
.subckt amp inp inn outp outn vbn vdd vss
X0 ota_tail tp ota_d1n vss sg13_lv_nmos w=6u l=1u
X1 ota_d1n tp ota_d1n vss sg13_lv_nmos w=6u l=1u
X2 ota_tail tn ota_d1p vss sg13_lv_nmos w=6u l=1u
X3 ota_d1p tn ota_tail
+ vss sg13_lv_nmos w=6u l=1u
X4 ota_tail vbn vss vss sg13_lv_nmos w=4u l=1u
X5 outp cmfb ota_foot2 vss sg13_lv_nmos w=6u l=1u
X6 ota_foot2 cmfb outn vss sg13_lv_nmos w=6u l=1u
X7 outp vdd tp vss sg13_lv_nmos w=4u l=0.5u
X8 tn vdd outn vss sg13_lv_nmos w=4u l=0.5u
X9 tp inp cap_cmim l=8.1u w=8.1u
X10 tn inn cap_cmim l=8.1u w=8.1u
X11 outp cmfb cap_cmim l=8.1u w=8.1u
X12 outn cmfb cap_cmim l=8.1u w=8.1u
Cw0 tp vss 1e-14
Cw1 tp ota_d1n 1e-16
.ends amp
