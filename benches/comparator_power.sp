* comparator supply current at 500 MHz: input 5 mV either side of threshold k, alternating every cycle
.param tap=8
.param bias=10u
.param vcm=0.6
.param overdrive=0.005
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias {bias}
vd vd 0 pulse({2*shift-overdrive} {2*shift+overdrive} 0 50p 50p 1.95n 4n)
evip vip 0 vol='vcm+v(vd)/2'
evin vin 0 vol='vcm-v(vd)/2'
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
tran 2p 20n
* four periods of the input after two to settle; a bias source, where there is one, draws from vdd too
meas tran vdd_charge integ i(vdd) from=4n to=20n
let supply_ua=-1e6*vdd_charge/16n
echo "supply_ua = $&supply_ua"
.endc
.end
