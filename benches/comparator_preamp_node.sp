* admittance of the preamplifier output on with the latch in reset, pair levels as at one ladder tap
.param tap=8
.param vcm=0.6
.param shift={(tap-8)*0.025}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vip vip 0 {vcm+shift}
vin vin 0 {vcm-shift}
vrefp refp 0 {vcm+shift}
vrefn refn 0 {vcm-shift}
vclk clk 0 0
* a test current into on alone, with every input held
iprobe 0 xdut.on dc 0 ac 1
xdut vdd vss vip vin refp refn ibias clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
ac lin 1 100e6 100e6
let admittance=1/v(xdut.on)
let node_g=real(admittance)
let node_c=imag(admittance)/(2*pi*frequency)
let node_g_us=1e6*node_g
let node_c_ff=1e15*node_c
let node_pole_mhz=1e-6*node_g/(2*pi*node_c)
echo "node_g_us = $&node_g_us"
echo "node_c_ff = $&node_c_ff"
echo "node_pole_mhz = $&node_pole_mhz"
.endc
.end
