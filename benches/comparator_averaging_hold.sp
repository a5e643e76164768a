* comparator input hold time: 5 mV past threshold at the sampling edge, reversed by full scale after it (written by nunquant benches from benches/comparator_hold.sp)
.param tap=8
.param vcm=0.6
.param overdrive=0.005
.param before=-0.005
.param swing=0.4
.param hold=1n
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
* at before for the first decision, overdrive above threshold from 1 ns, and swing lower after the hold
vd vd 0 pwl(0 {before} 1n {before} 1.05n {overdrive} {2.5n+hold} {overdrive} {2.55n+hold} {overdrive-swing})
evip vip 0 vol='vcm+shift+v(vd)/2'
evin vin 0 vol='vcm-shift-v(vd)/2'
vrefp refp 0 {vcm+shift}
vrefn refn 0 {vcm-shift}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
* bisection of the hold time between 0 and 1 ns; q must be low after the first edge and high after the second
let lo=0
let hi=1e-9
let qfirst=0
let qsecond=0
let mid=0
let step=0
let hold_ps=0
let half=0
let decision_ns=0
let ok=0
alterparam hold=$&hi
reset
tran 5p 4n
meas tran qend find v(q) at=2.45n
let qfirst=qend
meas tran qend find v(q) at=3.9n
let qsecond=qend
let half=0.5*v(vdd)[0]
if qfirst < half
  if qsecond > half
    let ok=1
    meas tran tclk when v(clk)=half rise=2
    meas tran tq when v(q)=half rise=1 from=2.5n
    let decision_ns=1e9*(tq-tclk)
  end
end
if ok > 0
  while step < 8
    let mid=(lo+hi)/2
    alterparam hold=$&mid
    reset
    tran 5p 4n
    meas tran qend find v(q) at=3.9n
    let qsecond=qend
    if qsecond > half
      let hi=mid
    else
      let lo=mid
    end
    let step=step+1
  end
  let hold_ps=1e12*hi
  echo "decision_ns = $&decision_ns"
  echo "hold_ps = $&hold_ps"
else
  echo "no decision: the comparator misses 5 mV even with the input held 1 ns"
end
.endc
.end
