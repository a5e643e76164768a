* comparator setup time: latest input step before the sampling edge after which 5 mV past threshold k is still decided
.param tap=8
.param vcm=0.6
.param dir=1
.param overdrive=0.005
.param swing=0.4
.param step=1.5n
.param shift={(tap-8)*0.025}
.param before={-dir*swing}
.param after={2*shift+dir*overdrive}

vdd vdd 0 {vdd}
vss vss 0 0
vsense sense 0 {dir}
ibias vdd ibias 10u
* taps held where the ladder puts them, as in the decision bench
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
* the step starts between just after the first sampling edge and just before the second
let early=0.6e-9
let late=2.45e-9
let edge=2.525e-9
let lo=early
let hi=late
let mid=0
let count=0
let ok=0
let sign=0
let half=0
let first_side=0
let last_side=0
let setup_ns=0
alterparam step=$&early
reset
tran 5p 3.6n
let sense_v=v(sense)
let sign=sense_v[0]
let half=0.5*v(vdd)[0]
meas tran qfirst find v(q) at=2.45n
meas tran qlast find v(q) at=3.5n
let first_side=(qfirst-half)*sign
let last_side=(qlast-half)*sign
if first_side < 0
  if last_side > 0
    let ok=1
  end
end
if ok > 0
  alterparam step=$&late
  reset
  tran 5p 3.6n
  meas tran qlast find v(q) at=3.5n
  let last_side=(qlast-half)*sign
  if last_side > 0
    let lo=late
  else
    while count < 8
      let mid=(lo+hi)/2
      alterparam step=$&mid
      reset
      tran 5p 3.6n
      meas tran qlast find v(q) at=3.5n
      let last_side=(qlast-half)*sign
      if last_side > 0
        let lo=mid
      else
        let hi=mid
      end
      let count=count+1
    end
  end
  let setup_ns=1e9*(edge-lo)
  echo "setup_ns = $&setup_ns"
else
  echo "no setup time: the comparator misses 5 mV even with the step 1.9 ns before the edge"
end
.endc
.end
