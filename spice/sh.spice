* Flip-around offset-cancelling sample-and-hold
.subckt sh vinp vinn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd vss

* amplifier: Cs top plates tp/tn are its inputs
* held off through init as well as PD: with its outputs tied to VCM a running OTA would sink the
* weak VCM tap to ground and hold it there until init ends
xota tn tp outp outn cmfb vbn vbp init init vdd vss ota_sh
* the CMFB caps refresh on the early phases, which end before any strobe disturbs VCM
xcmfb outp outn vcm vbn cmfb p1e p2e p1eb p2eb init vdd vss cmfb

* sampling caps, 4 x 100 fF a side
xcp1 tp bp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcp2 tp bp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcp3 tp bp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcp4 tp bp cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcn1 tn bn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcn2 tn bn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcn3 tn bn cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcn4 tn bn cap_cmim w=8.1e-6 l=8.1e-6 m=1

* input switches, open on the late edge; 5 units for < 2 kOhm at slow
xsip1 vinp bp p1 p1b vdd vss tgate
xsip2 vinp bp p1 p1b vdd vss tgate
xsip3 vinp bp p1 p1b vdd vss tgate
xsip4 vinp bp p1 p1b vdd vss tgate
xsip5 vinp bp p1 p1b vdd vss tgate
xsin1 vinn bn p1 p1b vdd vss tgate
xsin2 vinn bn p1 p1b vdd vss tgate
xsin3 vinn bn p1 p1b vdd vss tgate
xsin4 vinn bn p1 p1b vdd vss tgate
xsin5 vinn bn p1 p1b vdd vss tgate

* unity feedback in p1, opens on the early edge
* Six units: the switch and the top plate make a pole inside the p1 loop, so it is kept near 300 MHz.
xsfp1 outp tp p1e p1eb vdd vss tgate
xsfp2 outp tp p1e p1eb vdd vss tgate
xsfp3 outp tp p1e p1eb vdd vss tgate
xsfp4 outp tp p1e p1eb vdd vss tgate
xsfp5 outp tp p1e p1eb vdd vss tgate
xsfp6 outp tp p1e p1eb vdd vss tgate
xsfn1 outn tn p1e p1eb vdd vss tgate
xsfn2 outn tn p1e p1eb vdd vss tgate
xsfn3 outn tn p1e p1eb vdd vss tgate
xsfn4 outn tn p1e p1eb vdd vss tgate
xsfn5 outn tn p1e p1eb vdd vss tgate
xsfn6 outn tn p1e p1eb vdd vss tgate

* flip to the output in p2
xsop1 bp outp p2 p2b vdd vss tgate
xsop2 bp outp p2 p2b vdd vss tgate
xsop3 bp outp p2 p2b vdd vss tgate
xson1 bn outn p2 p2b vdd vss tgate
xson2 bn outn p2 p2b vdd vss tgate
xson3 bn outn p2 p2b vdd vss tgate

* init: top plates and outputs to VCM
xszp tp vcm init initb vdd vss tgate
xszn tn vcm init initb vdd vss tgate
xsop outp vcm init initb vdd vss tgate
xson outn vcm init initb vdd vss tgate

* no estimated wire loads: the S/H is drawn (layout/sh.py) and its extraction carries them
.ends
