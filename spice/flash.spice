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
.ends
