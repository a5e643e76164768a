* preamplifier step response with the latch in reset, pair levels as at one ladder tap
.param tap=8
.param vcm=0.6
.param step=0.005
.param shift={(tap-8)*0.025}
.csparam step={step}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
* vip - vin steps by step in 10 ps at 1 ns, after the operating point has settled
vd vd 0 pwl(0 0 1n 0 1.01n {step})
evip vip 0 vol='vcm+shift+v(vd)/2'
evin vin 0 vol='vcm-shift-v(vd)/2'
vrefp refp 0 {vcm+shift}
vrefn refn 0 {vcm-shift}
vclk clk 0 0
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
tran 1p 8n
let out=v(xdut.op)-v(xdut.on)
meas tran before find out at=1n
meas tran after find out at=8n
let moved=abs(out-before)
let part=0.632*abs(after-before)
meas tran t63 when moved=$&part rise=1
let preamp_tau_ps=1e12*(t63-1.005e-9)
let preamp_step_gain=abs(after-before)/step
echo "preamp_tau_ps = $&preamp_tau_ps"
echo "preamp_step_gain = $&preamp_step_gain"
.endc
.end
