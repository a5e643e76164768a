* comparator load on its inputs: mean current and the charge of each clock edge, input 5 mV either side of threshold k (written by nunquant benches from benches/comparator_load.sp)
.param tap=1
.param vcm=0.6
.param overdrive=0.005
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
vd vd 0 pulse({2*shift-overdrive} {2*shift+overdrive} 0 50p 50p 1.95n 4n)
evip vipd 0 vol='vcm+v(vd)/2'
evin vind 0 vol='vcm-v(vd)/2'
* zero-volt sources carry the currents into the cell
vip vipd vip 0
vin vind vin 0
vrefp refp 0 {0.6+shift}
vrefn refn 0 {0.6-shift}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdut vdd vss vip vin refp refn clk q qb comparator_averaging
cq q 0 10f
cqb qb 0 10f

.control
tran 2p 20n
* four periods of the input after two to settle
meas tran refp_charge integ i(vrefp) from=4n to=20n
meas tran vip_charge integ i(vip) from=4n to=20n
let refp_ua=-1e6*refp_charge/16n
let vip_ua=1e6*vip_charge/16n
echo "refp_ua = $&refp_ua"
echo "vip_ua = $&vip_ua"
* charge moved within 0.3 ns of the rising edge at 13 ns, less the mean current over that time
meas tran refp_edge integ i(vrefp) from=12.95n to=13.25n
meas tran vip_edge integ i(vip) from=12.95n to=13.25n
let refp_kick_fc=-1e15*refp_edge-1e9*refp_ua*0.3n
let vip_kick_fc=1e15*vip_edge-1e9*vip_ua*0.3n
echo "refp_kick_fc = $&refp_kick_fc"
echo "vip_kick_fc = $&vip_kick_fc"
.endc
.end
