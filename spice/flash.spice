* 3-bit flash: seven StrongARMs, thresholds -0.3 to +0.3 V differential in 0.1 V steps
* At the strobe each input pair forms its channel and draws a gate charge proportional to its gate
* voltage. Drawn from the shared input nodes (seven comparators, a few hundred ohms) and from the taps
* (two comparators, a ladder tap), it shrank the input more than the references: outer thresholds
* moved out by up to 100 mV. The comparator disconnects all four gates while it decides and holds them
* on caps 4 x their size, so each gate takes that charge from its hold cap, both sides of a comparator
* move alike, and the charge comes back at reset: taps and inputs see only the switches' own charge.
* Every gate is fed through 5 kOhm, which keeps the switch charge off the shared nodes while the hold
* caps track their feed within ~2 ns.

.subckt flash inp inn t45 t50 t55 t60 t65 t70 t75 strobe f0 f1 f2 f3 f4 f5 f6 vdd vss
* threshold -0.3 V
xc0 gp0 gn0 rp0 rn0 strobe f0 f0b vdd vss strongarm
* 5 kOhm gate feed
xrs0p inp gp0 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs0n inn gn0 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr0p t45 rp0 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr0n t75 rn0 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold -0.2 V
xc1 gp1 gn1 rp1 rn1 strobe f1 f1b vdd vss strongarm
xrs1p inp gp1 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs1n inn gn1 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr1p t50 rp1 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr1n t70 rn1 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold -0.1 V
xc2 gp2 gn2 rp2 rn2 strobe f2 f2b vdd vss strongarm
xrs2p inp gp2 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs2n inn gn2 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr2p t55 rp2 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr2n t65 rn2 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold 0: mid-scale transition of the converter, larger pair for offset
* Its reference pair shares one tap; one shared 5 kOhm feeds both gates, which move alike. Without it the
* strobe drew ~35 fC straight from VCM.
xc3 gp3 gn3 rr3 rr3 strobe f3 f3b vdd vss strongarm_mid
xrr3 t60 rr3 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs3p inp gp3 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs3n inn gn3 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold +0.1 V
xc4 gp4 gn4 rp4 rn4 strobe f4 f4b vdd vss strongarm
xrs4p inp gp4 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs4n inn gn4 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr4p t65 rp4 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr4n t55 rn4 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold +0.2 V
xc5 gp5 gn5 rp5 rn5 strobe f5 f5b vdd vss strongarm
xrs5p inp gp5 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs5n inn gn5 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr5p t70 rp5 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr5n t50 rn5 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* threshold +0.3 V
xc6 gp6 gn6 rp6 rn6 strobe f6 f6b vdd vss strongarm
xrs6p inp gp6 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrs6n inn gn6 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr6p t75 rp6 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xrr6n t45 rn6 vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
* estimated wire loads at 0.15 fF/um, in a column of seven comparators ~75 x 200 um (0.015 mm2)
* The StrongARMs' own nets carry none (the cell is also drawn in MDAC1, whose LVS refuses a cparasitic);
* strongarm_mid, drawn nowhere, carries its own.
* inputs, a spine past the 14 signal feeds: ~200 um
xwip inp vss cparasitic c=30f
xwin inn vss cparasitic c=30f
* taps along the column to their two comparators: ~120 um; t60 to one: ~20 um
xwt45 t45 vss cparasitic c=18f
xwt50 t50 vss cparasitic c=18f
xwt55 t55 vss cparasitic c=18f
xwt65 t65 vss cparasitic c=18f
xwt70 t70 vss cparasitic c=18f
xwt75 t75 vss cparasitic c=18f
xwt60 t60 vss cparasitic c=3f
* strobe to the seven comparators: ~200 um
xwstb strobe vss cparasitic c=30f
* gate feeds, resistor to comparator: ~5 um
xwgp0 gp0 vss cparasitic c=0.75f
xwgn0 gn0 vss cparasitic c=0.75f
xwrp0 rp0 vss cparasitic c=0.75f
xwrn0 rn0 vss cparasitic c=0.75f
xwgp1 gp1 vss cparasitic c=0.75f
xwgn1 gn1 vss cparasitic c=0.75f
xwrp1 rp1 vss cparasitic c=0.75f
xwrn1 rn1 vss cparasitic c=0.75f
xwgp2 gp2 vss cparasitic c=0.75f
xwgn2 gn2 vss cparasitic c=0.75f
xwrp2 rp2 vss cparasitic c=0.75f
xwrn2 rn2 vss cparasitic c=0.75f
xwgp4 gp4 vss cparasitic c=0.75f
xwgn4 gn4 vss cparasitic c=0.75f
xwrp4 rp4 vss cparasitic c=0.75f
xwrn4 rn4 vss cparasitic c=0.75f
xwgp5 gp5 vss cparasitic c=0.75f
xwgn5 gn5 vss cparasitic c=0.75f
xwrp5 rp5 vss cparasitic c=0.75f
xwrn5 rn5 vss cparasitic c=0.75f
xwgp6 gp6 vss cparasitic c=0.75f
xwgn6 gn6 vss cparasitic c=0.75f
xwrp6 rp6 vss cparasitic c=0.75f
xwrn6 rn6 vss cparasitic c=0.75f
xwgp3 gp3 vss cparasitic c=0.75f
xwgn3 gn3 vss cparasitic c=0.75f
xwrr3 rr3 vss cparasitic c=0.75f
* decisions to the column edge: ~40 um; unused complements ~5 um
xwf0 f0 vss cparasitic c=6f
xwf1 f1 vss cparasitic c=6f
xwf2 f2 vss cparasitic c=6f
xwf3 f3 vss cparasitic c=6f
xwf4 f4 vss cparasitic c=6f
xwf5 f5 vss cparasitic c=6f
xwf6 f6 vss cparasitic c=6f
xwf0b f0b vss cparasitic c=0.75f
xwf1b f1b vss cparasitic c=0.75f
xwf2b f2b vss cparasitic c=0.75f
xwf3b f3b vss cparasitic c=0.75f
xwf4b f4b vss cparasitic c=0.75f
xwf5b f5b vss cparasitic c=0.75f
xwf6b f6b vss cparasitic c=0.75f
.ends
