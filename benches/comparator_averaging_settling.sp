* averaging network settling: what is left of a full-scale step of a - b just before the sampling edge, 0.9 ns after the step
.param tap=1
.param vcm=0.57
.param dir=-1
.param overdrive=0.005
.param swing=0.4
.param step=1.6n
.param shift={(tap-8)*0.025}
.param before={-dir*swing}
.param after={2*shift+dir*overdrive}

vdd vdd 0 {vdd}
vss vss 0 0
vsense sense 0 {dir}
vodrive odrive 0 {overdrive}
vd vd 0 pwl(0 {before} {step} {before} {step+50p} {after})
evip vip 0 vol='vcm+v(vd)/2'
evin vin 0 vol='vcm-v(vd)/2'
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
tran 2p 2.6n
let sense_v=v(sense)
let sign=sense_v[0]
let odrive_v=v(odrive)
let odrive=odrive_v[0]
* a - b settles towards half the overdrive; the residual is read 10 ps before clk starts to rise
meas tran va find v(xdut.a) at=2.49n
meas tran vb find v(xdut.b) at=2.49n
let residual_mv=1e3*(va-vb-sign*0.5*odrive)
echo "residual_mv = $&residual_mv"
.endc
.end
