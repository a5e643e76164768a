* preamplifier gain and bandwidth with the latch in reset, pair levels as at one ladder tap
.param tap=8
.param vcm=0.6
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vd vd 0 dc 0 ac 1
evip vip 0 vol='vcm+shift+v(vd)/2'
evin vin 0 vol='vcm-shift-v(vd)/2'
vrefp refp 0 {vcm+shift}
vrefn refn 0 {vcm-shift}
vclk clk 0 0
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
ac dec 50 1e6 1e11
let gain=mag(v(xdut.op)-v(xdut.on))
meas ac preamp_gain find gain at=1e6
let corner_gain=preamp_gain/sqrt(2)
meas ac preamp_f3db when gain=corner_gain fall=1
let preamp_mhz=preamp_f3db/1e6
echo "preamp_mhz = $&preamp_mhz"
.endc
.end
