* comparator offset: trip point at one ladder tap by bisection on the clocked comparator (written by nunquant benches from benches/comparator_offset.sp)
.param tap=8
.param vcm=0.6
.param vd=0
* middle of the ladder; the default moves the taps with the input common mode
.param ladder={vcm}
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
vip vip 0 {vcm+shift+vd/2}
vin vin 0 {vcm-shift-vd/2}
vrefp refp 0 {ladder+shift}
vrefn refn 0 {ladder-shift}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
* the trip point must lie inside +-64 mV, else no figure is printed
let span=0.064
let half=0
let qlow=0
let qhigh=0
let qmid=0
let mid=0
let step=0
let offset_mv=0
let lo=-span
let hi=span
alterparam vd=$&lo
reset
tran 10p 2.4n
meas tran qend find v(q) at=2.4n
let qlow=qend
alterparam vd=$&hi
reset
tran 10p 2.4n
meas tran qend find v(q) at=2.4n
let qhigh=qend
meas tran refp_v find v(refp) at=2.4n
let half=0.5*v(vdd)[0]
if qlow < half
  if qhigh > half
    while step < 8
      let mid=(lo+hi)/2
      alterparam vd=$&mid
      reset
      tran 10p 2.4n
      meas tran qend find v(q) at=2.4n
      let qmid=qend
      if qmid > half
        let hi=mid
      else
        let lo=mid
      end
      let step=step+1
    end
    let offset_mv=500*(lo+hi)
    echo "offset_mv = $&offset_mv"
  else
    echo "no trip point: q stays low at +64 mV"
  end
else
  echo "no trip point: q is high at -64 mV"
end
.endc
.end
