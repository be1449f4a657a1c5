* StrongARM comparator behind its 20 kOhm gate isolation: threshold by bisection and decision time at 1 mV
.include ../build/xschem/strongarm.spice
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vgnd vss 0 0

* signal from a stage output: OTA output, ~1 kOhm at the strobe edge, 0.5 pF of load
vinp sinp 0 0.6
vinn sinn 0 0.6
* opposite decision first, so the held output has to flip on the second strobe
vprep sinpx sinp pulse(-0.1 0 10n 0.2n 0.2n 100n 200n)
vpren sinnx sinn pulse(0.1 0 10n 0.2n 0.2n 100n 200n)
rinp sinpx inp 1k
rinn sinnx inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

* reference taps of the ladder (Thevenin ~7.5 kOhm, 0.5 pF per tap)
vrefp srefp 0 0.65
vrefn srefn 0 0.55
rrefp srefp refp 7.5k
rrefn srefn refn 7.5k
crefp refp 0 0.5p
crefn refn 0 0.5p

* strobe with the edge of a clock-generator output; the second strobe 50 ns after the input step, as in the
* converter, where the held gates track their 20 kOhm feed through a whole phase
vclk clk 0 pulse(0 {vdd} 1n 0.15n 0.15n 5n 60n)

* 20 kOhm gate isolation, as in the MDACs and the flash
xrgp inp gp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xrgn inn gn vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xrrp refp rp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xrrn refn rn vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xdut gp gn rp rn clk outp outn vdd vss strongarm
* next-stage logic inputs
coutp outp 0 10f
coutn outn 0 10f

.control
set noaskquit
let vcm = 0.6
let vth0 = 0.1

* bisection after a held low decision, then after a held high one
let sides = vector(2)
let s = 0
while s < 2
  let pre = 0.1
  if s = 1
    let pre = -0.1
  end
  let prn = -pre
  alter @vprep[pulse] = [ $&prn 0 10n 0.2n 0.2n 100n 200n ]
  alter @vpren[pulse] = [ $&pre 0 10n 0.2n 0.2n 100n 200n ]
  let lo = vth0 - 0.05
  let hi = vth0 + 0.05
  let k = 0
  while k < 15
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 20p 66n
    let d = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if d > 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let sides[s] = (lo + hi) / 2
  let s = s + 1
end
let vth = mean(sides)
let threshold_mv = 1000 * vth
let threshold_error_mv = threshold_mv - 1000 * vth0
let hysteresis_mv = 1000 * (sides[0] - sides[1])
print threshold_mv threshold_error_mv hysteresis_mv

* decision time, 1 mV either side of the threshold, held output flipping
let vd = sides[0] + 0.001
let vp = vcm + vd / 2
let vn = vcm - vd / 2
alter vinp dc = vp
alter vinn dc = vn
alter @vprep[pulse] = [ -0.1 0 10n 0.2n 0.2n 100n 200n ]
alter @vpren[pulse] = [ 0.1 0 10n 0.2n 0.2n 100n 200n ]
tran 10p 66n
let vhalf = v(vdd)[0] / 2
meas tran tpos trig v(clk) val=$&vhalf rise=2 targ v(outp) val=$&vhalf td=60n rise=1
set tp = "$&tpos"
let vd = sides[1] - 0.001
let vp = vcm + vd / 2
let vn = vcm - vd / 2
alter vinp dc = vp
alter vinn dc = vn
alter @vprep[pulse] = [ 0.1 0 10n 0.2n 0.2n 100n 200n ]
alter @vpren[pulse] = [ -0.1 0 10n 0.2n 0.2n 100n 200n ]
tran 10p 66n
let vhalf = v(vdd)[0] / 2
meas tran tneg trig v(clk) val=$&vhalf rise=2 targ v(outn) val=$&vhalf td=60n rise=1
let tn = tneg
let decision_ns = 1e9 * $tp
if tn > $tp
  let decision_ns = 1e9 * tn
end
print decision_ns
.endc
.end
