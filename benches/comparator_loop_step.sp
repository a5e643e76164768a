* comparator decision after the loop's step: 5 mV past threshold k at the sampling edge, input 245 mV on the far side of it until the DAC steps, the largest DAC delay after the falling edge before it
.param tap=8
.param vcm=0.6
.param dir=1
.param overdrive=0.005
.param distance=0.245
* start of the 50 ps step, the budget's largest DAC delay of 0.1 ns after the falling edge,
* 0.9 ns before the sampling edge
.param step=1.6n
.param shift={(tap-8)*0.025}
.param before={2*shift-dir*distance}
.param after={2*shift+dir*overdrive}

vdd vdd 0 {vdd}
vss vss 0 0
vsense sense 0 {dir}
ibias vdd ibias 10u
* the ladder taps stay where the ladder puts them, the input common mode moves
vd vd 0 pwl(0 {before} {step} {before} {step+50p} {after})
evip vip 0 vol='vcm+v(vd)/2'
evin vin 0 vol='vcm-v(vd)/2'
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
tran 2p 3.6n
let half=0.5*v(vdd)[0]
let sense_v=v(sense)
let sign=sense_v[0]
meas tran qfirst find v(q) at=1.5n
meas tran qlast find v(q) at=3.5n
let first_side=(qfirst-half)*sign
let last_side=(qlast-half)*sign
if first_side < 0
  if last_side > 0
    meas tran tclk when v(clk)=half rise=2
    meas tran tq when v(q)=half cross=1 from=2.5n
    let decision_ns=1e9*(tq-tclk)
    echo "decision_ns = $&decision_ns"
  else
    echo "no decision: q is on the wrong side at the end of the high phase"
  end
else
  echo "no decision: the decision before the step is on the wrong side"
end
.endc
.end
