* comparator_averaging after a full-scale reversal at a fixed time after the sampling edge, read at the end of the high phase
.param tap=8
.param vcm=0.6
.param overdrive=0.005
.param before=-0.005
.param swing=0.4
.param hold=0.2n
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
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
tran 5p 4n
meas tran qsecond find v(q) at=3.9n
let above=qsecond/v(vdd)[0]
echo "above = $&above"
.endc
.end
